import numpy as np
import pytest

from conftest import figures, write_wrdata
from usvar.measure.records import MeasurementError
from usvar.measure.startup import main, settle_time

PERIOD = 0.5e-6


def exponential(time, tau, start):
    return start * np.exp(-time / tau)


def test_exponential_settles_at_known_time():
    # 0.3 V decaying with 5 us reaches 20 mV at 5 us * ln(15)
    instants = np.arange(0, 60e-6, PERIOD)
    deviation = exponential(instants, 5e-6, 0.3)
    expected = 5e-6 * np.log(0.3 / 0.02)
    settled = settle_time(instants, deviation)
    assert expected <= settled <= expected + PERIOD


def test_slower_of_two_common_modes_counts_in_both_orders():
    instants = np.arange(0, 60e-6, PERIOD)
    fast = exponential(instants, 2e-6, 0.3)
    slow = exponential(instants, 8e-6, -0.3)
    expected = 8e-6 * np.log(0.3 / 0.02)
    for pair in ([fast, slow], [slow, fast]):
        settled = settle_time(instants, np.array(pair))
        assert expected <= settled <= expected + PERIOD


def test_excursion_after_settling_restarts_the_count():
    instants = np.arange(0, 20e-6, PERIOD)
    deviation = np.zeros_like(instants)
    deviation[:4] = 0.1
    deviation[20] = -0.05
    assert settle_time(instants, deviation) == pytest.approx(instants[21])


def test_record_that_ends_outside_reports_its_length():
    instants = np.arange(0, 100e-6, PERIOD)
    deviation = np.full_like(instants, -0.4)
    assert settle_time(instants, deviation) == pytest.approx(instants[-1])


def test_non_finite_record_fails():
    instants = np.arange(0, 10e-6, PERIOD)
    deviation = np.zeros_like(instants)
    deviation[3] = np.nan
    with pytest.raises(MeasurementError):
        settle_time(instants, deviation)


def test_command_line_on_a_known_record(capsys):
    time = np.linspace(0, 100e-6, 20001)
    path = write_wrdata("generated_startup.txt", time, exponential(time, 5e-6, 0.3), exponential(time, 3e-6, 0.2))
    assert main([str(path), "--columns", "1", "3", "--period", "0.5e-6", "--offset", "0.49e-6"]) == 0
    settled = figures(capsys.readouterr().out)["settle_us"]
    expected = 5e-6 * np.log(0.3 / 0.02) * 1e6
    assert expected <= settled <= expected + 0.5


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "missing.txt"])
def test_command_line_rejects_bad_records(cases, name, capsys):
    assert main([str(cases / name), "--columns", "1"]) != 0
    assert "error" in capsys.readouterr().err


def test_command_line_reports_a_stuck_common_mode_as_the_record_length(capsys):
    time = np.linspace(0, 60e-6, 12001)
    stuck = np.full_like(time, -0.45)
    path = write_wrdata("generated_startup_stuck.txt", time, exponential(time, 3e-6, 0.2), stuck)
    assert main([str(path), "--columns", "1", "3", "--period", "0.5e-6", "--offset", "0.49e-6"]) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["settle_us"] == pytest.approx(60.0)
    assert "record length" in captured.err


# Summing nodes and the OTAs' operating point

LENGTH = 60e-6
VCN = 0.262
BOOSTER_REST = 0.53


def common_modes(time, summing_tau=7e-6, outputs_tau=2.5e-6):
    return (exponential(time, outputs_tau, 0.3), exponential(time, outputs_tau, -0.2),
            exponential(time, summing_tau, 0.12), exponential(time, summing_tau / 2, 0.1))


def nodes(time, **levels):
    """Fold nodes at VCN and boosters at rest, with any node set to a level of its own."""
    values = {name: np.full_like(time, VCN) for name in ("fold1p", "fold1n", "fold2p", "fold2n", "vcn1", "vcn2")}
    values.update({name: np.full_like(time, BOOSTER_REST) for name in ("boost1p", "boost1n", "boost2p", "boost2n")})
    for name, level in levels.items():
        values[name] = np.full_like(time, level)
    return [values[name] for name in ("fold1p", "fold1n", "fold2p", "fold2n", "vcn1", "vcn2",
                                      "boost1p", "boost1n", "boost2p", "boost2n")]


def start_up(tmp_path, capsys, summing_tau=7e-6, outputs_tau=2.5e-6, currents=(1.49e-4, 1.46e-4), **levels):
    time = np.linspace(0, LENGTH, 12001)
    cm = write_wrdata("generated_startup_cm.txt", time, *common_modes(time, summing_tau, outputs_tau))
    node_file = write_wrdata("generated_startup_nodes.txt", time, *nodes(time, **levels))
    current_file = tmp_path / "currents.txt"
    current_file.write_text("".join(f"ota{index + 1} {value}\n" for index, value in enumerate(currents)))
    status = main([str(cm), "--columns", "1", "3", "--summing", "5", "7", "--period", "0.5e-6", "--offset", "0.49e-6",
                   "--currents", str(current_file), "--floor-ua", "100", "--nodes", str(node_file)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def test_the_later_of_outputs_and_summing_nodes_counts(tmp_path, capsys):
    status, found, notes = start_up(tmp_path, capsys)
    assert status == 0 and notes == ""
    outputs = 2.5e-6 * np.log(0.3 / 0.02) * 1e6
    summing = 7e-6 * np.log(0.12 / 0.02) * 1e6
    assert outputs <= found["output_us"] <= outputs + 0.5
    assert summing <= found["summing_us"] <= summing + 0.5
    assert found["settle_us"] == found["summing_us"]
    assert found["ota1_ua"] == pytest.approx(149) and found["ota2_ua"] == pytest.approx(146)
    assert found["fold_off_mv"] == pytest.approx(0, abs=1e-9)
    assert found["booster_least_mv"] == pytest.approx(530)


def test_slow_outputs_count_over_fast_summing_nodes(tmp_path, capsys):
    status, found, _ = start_up(tmp_path, capsys, summing_tau=1e-6, outputs_tau=6e-6)
    outputs = 6e-6 * np.log(0.3 / 0.02) * 1e6
    assert status == 0
    assert found["settle_us"] == found["output_us"]
    assert outputs <= found["settle_us"] <= outputs + 0.5
    assert found["summing_us"] < found["output_us"] / 2


def test_a_summing_node_that_does_not_settle_is_a_miss(tmp_path, capsys):
    status, found, notes = start_up(tmp_path, capsys, summing_tau=40e-6)
    assert status == 0
    assert found["settle_us"] == pytest.approx(60.0) and found["summing_us"] == pytest.approx(60.0)
    assert found["output_us"] < 10
    assert "summing-node common mode ends the record outside 20 mV" in notes


@pytest.mark.parametrize("currents, dead", [((1.49e-4, 3.3e-6), "ota2"), ((3.3e-6, 1.49e-4), "ota1")])
def test_a_dead_ota_is_a_miss_at_the_record_length(tmp_path, capsys, currents, dead):
    status, found, notes = start_up(tmp_path, capsys, currents=currents)
    assert status == 0
    assert found["settle_us"] == pytest.approx(60.0)
    assert found[f"{dead}_ua"] == pytest.approx(3.3)
    assert f"{dead} drew 3.3 uA" in notes and "record length, 60 us" in notes
    assert found["summing_us"] < 20


@pytest.mark.parametrize("levels, words", [
    ({"fold1n": VCN + 0.03}, "fold1n ends 30 mV from its VCN"),
    ({"fold2p": VCN - 0.03}, "fold2p ends -30 mV from its VCN"),
    ({"boost2p": 0.0, "boost2n": 0.0}, "boost2p ends as low as 0 mV"),
    ({"boost1p": BOOSTER_REST + 0.03}, "boost1p and boost1n end 30 mV apart"),
    ({"boost1n": BOOSTER_REST + 0.03}, "boost1p and boost1n end -30 mV apart"),
])
def test_a_node_off_its_operating_point_is_a_miss(tmp_path, capsys, levels, words):
    status, found, notes = start_up(tmp_path, capsys, **levels)
    assert status == 0
    assert found["settle_us"] == pytest.approx(60.0)
    assert words in notes


def test_nodes_inside_their_tolerances_pass(tmp_path, capsys):
    status, found, notes = start_up(tmp_path, capsys, fold1p=VCN + 0.015, boost2n=BOOSTER_REST - 0.015)
    assert status == 0 and notes == ""
    assert found["fold_off_mv"] == pytest.approx(15)
    assert found["booster_apart_mv"] == pytest.approx(15)


def test_a_fold_node_off_only_early_in_the_record_passes(tmp_path, capsys):
    time = np.linspace(0, LENGTH, 12001)
    columns = nodes(time)
    columns[0] = np.where(time < 45e-6, VCN + 0.2, VCN)
    cm = write_wrdata("generated_startup_cm.txt", time, *common_modes(time))
    node_file = write_wrdata("generated_startup_nodes.txt", time, *columns)
    assert main([str(cm), "--columns", "1", "3", "--summing", "5", "7", "--period", "0.5e-6", "--offset", "0.49e-6",
                 "--nodes", str(node_file)]) == 0
    assert capsys.readouterr().err == ""


def test_missing_or_garbled_liveness_records_fail(tmp_path, capsys, cases):
    time = np.linspace(0, LENGTH, 12001)
    cm = write_wrdata("generated_startup_cm.txt", time, *common_modes(time))
    short = write_wrdata("generated_startup_nodes_short.txt", time, *nodes(time)[:-2])
    one_current = tmp_path / "currents.txt"
    one_current.write_text("ota1 1.49e-4\n")
    base = [str(cm), "--columns", "1", "3", "--summing", "5", "7", "--period", "0.5e-6", "--offset", "0.49e-6"]
    for extra in (["--nodes", str(short)], ["--nodes", str(cases / "garbled.txt")],
                  ["--nodes", str(cases / "missing.txt")], ["--currents", str(one_current), "--floor-ua", "100"],
                  ["--currents", str(cases / "currents_nan.txt"), "--floor-ua", "100"]):
        assert main(base + extra) == 2
        assert capsys.readouterr().err.startswith("error:")
