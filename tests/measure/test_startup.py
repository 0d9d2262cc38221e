import math

import numpy as np
import pytest

from conftest import figures, write_wrdata
from usvar.design.poles import pole_from_response
from usvar.measure.live import ideal_ring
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


# Whole records: common modes settling, then the kick and V1's ring

LENGTH = 60e-6
F0 = 36.6e3
KICK = 0.04
KICK_START = 25e-6
BOOSTER_REST = 0.53


def kicked(time, kick_start=KICK_START, peak=KICK):
    lag = time - kick_start
    return np.where((lag >= 0) & (lag < 0.5 / F0), peak * np.sin(2 * math.pi * F0 * lag), 0.0)


def loop_v1(time, f0=F0, q=10.0, kick_start=KICK_START):
    """V1 of a sampled two-integrator loop with its pole at f0 and q, held from each phase 2 to the next.

    Branch b samples the input at 0.49 us in each clock period, and the update it causes
    reaches V1 at 0.52 us.
    """
    radius, angle = pole_from_response(f0, q, 1e6)
    d = 1 / radius**2 - 1
    ac = 2 + d - 2 * math.cos(angle) / radius
    count = round(time[-1] / 1e-6) + 1
    drive = kicked(np.arange(count) * 1e-6 + 0.49e-6, kick_start)
    updates = np.zeros(count)
    state = previous = 0.0
    for cycle in range(count):
        updates[cycle] = (previous - state + d * drive[cycle]) / (1 + d)
        state += ac * updates[cycle]
        previous = updates[cycle]
    cycle = np.floor((time - 0.52e-6) / 1e-6 + 1e-9).astype(int)
    return np.where(cycle >= 0, updates[np.clip(cycle, 0, count - 1)], 0.0)


def common_modes(time, summing_tau=7e-6, outputs_tau=2.5e-6):
    return (exponential(time, outputs_tau, 0.3), exponential(time, outputs_tau, -0.2),
            exponential(time, summing_tau, 0.12), exponential(time, summing_tau / 2, 0.1))


def boosters(time, **levels):
    """Boosters at rest, with any of them set to a level of its own."""
    values = {name: np.full_like(time, BOOSTER_REST) for name in ("boost1p", "boost1n", "boost2p", "boost2n")}
    for name, level in levels.items():
        values[name] = np.full_like(time, level)
    return [values[name] for name in ("boost1p", "boost1n", "boost2p", "boost2n")]


def start_up(tmp_path, capsys, length=LENGTH, summing_tau=7e-6, outputs_tau=2.5e-6, v1=None, vin=None,
             currents=(1.41e-4, 1.38e-4), metered=True, levels=None, files=None):
    time = np.linspace(0, length, round(length / 5e-9) + 1)
    paths = {
        "cm": write_wrdata("generated_startup_cm.txt", time, *common_modes(time, summing_tau, outputs_tau)),
        "ring": write_wrdata("generated_startup_v1.txt", time, loop_v1(time) if v1 is None else v1(time)),
        "input": write_wrdata("generated_startup_vin.txt", time, kicked(time) if vin is None else vin(time)),
        "nodes": write_wrdata("generated_startup_nodes.txt", time, *boosters(time, **(levels or {}))),
        "currents": tmp_path / "currents.txt",
    }
    paths["currents"].write_text("".join(f"ota{index + 1} {value}\n" for index, value in enumerate(currents)))
    paths.update(files or {})
    arguments = [str(paths["cm"]), "--columns", "1", "3", "--summing", "5", "7", "--period", "0.5e-6",
                 "--offset", "0.49e-6", "--bound-us", "50", "--ring", str(paths["ring"]),
                 "--input", str(paths["input"]), "--kick-mv", "40", "--kick-start", "25e-6"]
    if metered:
        arguments += ["--currents", str(paths["currents"]), "--floor-ua", "100", "--nodes", str(paths["nodes"])]
    status = main(arguments)
    captured = capsys.readouterr()
    return status, figures(captured.out) if status == 0 else {}, captured.err


def test_a_live_start_up_settles_and_rings_as_the_ideal_loop(tmp_path, capsys):
    status, found, notes = start_up(tmp_path, capsys)
    assert status == 0 and notes == ""
    outputs = 2.5e-6 * np.log(0.3 / 0.02) * 1e6
    summing = 7e-6 * np.log(0.12 / 0.02) * 1e6
    assert outputs <= found["output_us"] <= outputs + 0.5
    assert summing <= found["summing_us"] <= summing + 0.5
    assert found["settle_us"] == found["summing_us"]
    assert found["input_kick_mv"] == pytest.approx(40, rel=1e-6)

    # the fit starts with the period after the kick, V1 read a period after b samples
    amplitude, phase = ideal_ring(KICK, 39e-6, kick_start=KICK_START, lag=1)
    assert found["kick_ring_mv"] == pytest.approx(1e3 * amplitude, rel=1e-6)
    assert found["mode_mv"] == pytest.approx(found["kick_ring_mv"], rel=1e-5)
    assert found["mode_deg"] == pytest.approx(math.degrees(phase), abs=1e-3)
    assert found["mode_f0_khz"] == pytest.approx(36.6, rel=1e-6)
    assert found["mode_q"] == pytest.approx(10.0, rel=1e-5)
    assert found["ota1_ua"] == pytest.approx(141) and found["ota2_ua"] == pytest.approx(138)
    assert found["booster_least_mv"] == pytest.approx(530)


def test_a_ring_at_another_pole_inside_the_rows_gives_that_pole(tmp_path, capsys):
    status, found, notes = start_up(tmp_path, capsys, v1=lambda time: loop_v1(time, 36.45e3, 9.6))
    assert status == 0 and notes == ""
    assert found["mode_f0_khz"] == pytest.approx(36.45, rel=1e-6)
    assert found["mode_q"] == pytest.approx(9.6, rel=1e-5)
    assert found["mode_mv"] == pytest.approx(found["kick_ring_mv"], rel=0.05)
    assert found["settle_us"] < 30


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


@pytest.mark.parametrize("v1, words", [
    (lambda time: 2 * loop_v1(time), "more than 50% off"),
    (lambda time: 0.45 * loop_v1(time), "more than 50% off"),
    (lambda time: -loop_v1(time), "deg from the ideal loop's"),
    (lambda time: loop_v1(time, kick_start=22e-6), "deg from the ideal loop's"),
    (lambda time: loop_v1(time, 36.2e3), "its pole outside"),
    (lambda time: loop_v1(time, q=8.8), "its pole outside"),
    (lambda time: loop_v1(time, q=11.3), "its pole outside"),
    (lambda time: np.zeros_like(time), "holds no ring"),
    (lambda time: 2e-3 * np.exp(-np.clip(time - 39e-6, 0, None) / 4e-6) * (time > 25e-6), "without ringing"),
], ids=["double", "under_half", "inverted", "kicked_early", "low_f0", "low_q", "high_q", "flat", "passive"])
def test_a_ring_unlike_the_ideal_loops_is_a_miss_at_the_record_length(tmp_path, capsys, v1, words):
    status, found, notes = start_up(tmp_path, capsys, v1=v1)
    assert status == 0
    assert found["settle_us"] == pytest.approx(60.0)
    assert found["summing_us"] < 20
    assert words in notes and "record length, 60 us" in notes


def test_the_ring_alone_misses_a_dead_filter_without_the_meters(tmp_path, capsys):
    status, found, notes = start_up(tmp_path, capsys, v1=np.zeros_like, metered=False)
    assert status == 0
    assert found["settle_us"] == pytest.approx(60.0)
    assert "ota1_ua" not in found and "booster_least_mv" not in found


@pytest.mark.parametrize("currents, dead", [((1.41e-4, 1.6e-6), "ota2"), ((1.6e-6, 1.41e-4), "ota1")])
def test_a_dead_ota_is_a_miss_at_the_record_length(tmp_path, capsys, currents, dead):
    status, found, notes = start_up(tmp_path, capsys, currents=currents)
    assert status == 0
    assert found["settle_us"] == pytest.approx(60.0)
    assert found[f"{dead}_ua"] == pytest.approx(1.6)
    assert f"{dead} drew 1.6 uA" in notes and "record length, 60 us" in notes
    assert found["summing_us"] < 20


@pytest.mark.parametrize("levels, words", [
    ({"boost2p": 0.0, "boost2n": 0.0}, "boost2p ends as low as 0 mV"),
    ({"boost1p": BOOSTER_REST + 0.03}, "boost1p and boost1n end 30 mV apart"),
    ({"boost1n": BOOSTER_REST + 0.03}, "boost1p and boost1n end -30 mV apart"),
])
def test_a_booster_off_its_operating_point_is_a_miss(tmp_path, capsys, levels, words):
    status, found, notes = start_up(tmp_path, capsys, levels=levels)
    assert status == 0
    assert found["settle_us"] == pytest.approx(60.0)
    assert words in notes


def test_boosters_inside_their_tolerance_pass(tmp_path, capsys):
    status, found, notes = start_up(tmp_path, capsys, levels={"boost2n": BOOSTER_REST - 0.015})
    assert status == 0 and notes == ""
    assert found["booster_apart_mv"] == pytest.approx(15)


@pytest.mark.parametrize("vin, words", [
    (lambda time: kicked(time, kick_start=22e-6), "the input pins carried"),
    (lambda time: kicked(time, peak=0.02), "the input pins carried"),
    (lambda time: -kicked(time), "the input pins carried"),
    (lambda time: kicked(time) + 2e-3 * (time > 45e-6), "left the meant kick"),
], ids=["early", "half", "inverted", "stepped"])
def test_a_kick_other_than_the_decks_fails(tmp_path, capsys, vin, words):
    status, _, notes = start_up(tmp_path, capsys, vin=vin)
    assert status == 2
    assert notes.startswith("error:") and words in notes


def test_a_record_no_longer_than_the_rows_bound_fails(tmp_path, capsys):
    status, _, notes = start_up(tmp_path, capsys, length=50e-6)
    assert status == 2
    assert "no later than the row's bound of 50 us" in notes


@pytest.mark.parametrize("name", ["ring", "input", "cm", "nodes", "currents"])
@pytest.mark.parametrize("case", ["missing.txt", "garbled.txt", "empty.txt"])
def test_a_missing_or_garbled_record_fails(tmp_path, capsys, cases, name, case):
    status, _, notes = start_up(tmp_path, capsys, files={name: cases / case})
    assert status == 2
    assert notes.startswith("error:")


def test_short_or_non_finite_liveness_records_fail(tmp_path, capsys, cases):
    time = np.linspace(0, LENGTH, 12001)
    short = write_wrdata("generated_startup_nodes_short.txt", time, *boosters(time)[:-1])
    one_current = tmp_path / "one_current.txt"
    one_current.write_text("ota1 1.41e-4\n")
    for files in ({"nodes": short}, {"currents": one_current}, {"currents": cases / "currents_nan.txt"}):
        status, _, notes = start_up(tmp_path, capsys, files=files)
        assert status == 2
        assert notes.startswith("error:")
