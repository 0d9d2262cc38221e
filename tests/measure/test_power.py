import pytest

from conftest import CASES, figures, run_module
from usvar.measure.power import BLOCKS, breakdown, main, table
from usvar.measure.records import MeasurementError

# a typical run, in A, whose blocks add up to the supply meter
CURRENTS = {
    "ota1": 150e-6,
    "ota2": 151e-6,
    "cmfb1": 0.02e-6,
    "cmfb2": 0.02e-6,
    "bias": 40e-6,
    "driver1": 4e-6,
    "driver2": 3e-6,
    "network1": 0.01e-6,
    "network2": 0.01e-6,
    "reference": 10.07e-6,
}
SUPPLY = sum(CURRENTS.values())


def run_currents(**changes) -> dict[str, float]:
    currents = {**CURRENTS, "supply": SUPPLY, "supply_first": SUPPLY, "supply_second": SUPPLY,
                "vcmo_divider": 30e-6}
    currents.update(changes)
    return {name: value for name, value in currents.items() if value is not None}


def write_run(folder, currents=None, vdd=1.2, cpu=True):
    folder.mkdir(parents=True, exist_ok=True)
    currents = run_currents() if currents is None else currents
    (folder / "currents.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in currents.items()))
    (folder / "levels.txt").write_text(f"vdd {vdd}\nvcmo {vdd / 2}\nvcmi 0.3\n")
    if cpu:
        (folder / "cpu.txt").write_text("user_s 120.1\nsystem_s 3.3\n")
    return folder


def test_each_block_in_microamps_and_microwatts():
    result = breakdown(run_currents(), 1.2)
    assert result["ota1_ua"] == pytest.approx(150)
    assert result["ota1_uw"] == pytest.approx(180)
    assert result["driver2_ua"] == pytest.approx(3)
    assert result["reference_uw"] == pytest.approx(12.084)
    assert result["supply_uw"] == pytest.approx(1.2e6 * SUPPLY)
    assert result["vcmo_divider_ua"] == pytest.approx(30)
    assert result["balance_pct"] == pytest.approx(0, abs=1e-9)


def test_power_follows_the_supply_of_the_run():
    assert breakdown(run_currents(), 1.08)["ota2_uw"] == pytest.approx(151 * 1.08)


@pytest.mark.parametrize("block", ["driver1", "ota2", "bias"])
def test_a_block_off_its_meter_fails(block):
    currents = run_currents(**{block: 0.0})
    with pytest.raises(MeasurementError, match="add up"):
        breakdown(currents, 1.2)


def test_a_sum_just_outside_the_tolerance_fails():
    breakdown(run_currents(supply=SUPPLY * 1.00095), 1.2)
    with pytest.raises(MeasurementError, match="add up"):
        breakdown(run_currents(supply=SUPPLY * 1.00105), 1.2)
    with pytest.raises(MeasurementError, match="add up"):
        breakdown(run_currents(supply=SUPPLY / 1.00105), 1.2)


@pytest.mark.parametrize("first, second", [(1.0, 1.012), (1.012, 1.0)])
def test_an_unsettled_window_fails(first, second):
    currents = run_currents(supply_first=SUPPLY * first, supply_second=SUPPLY * second)
    with pytest.raises(MeasurementError, match="settled"):
        breakdown(currents, 1.2)


@pytest.mark.parametrize("reference", [5e-6, 20e-6, 0.0])
def test_a_reference_off_its_ten_microamps_fails(reference):
    supply = SUPPLY - CURRENTS["reference"] + reference
    currents = run_currents(reference=reference, supply=supply, supply_first=supply, supply_second=supply)
    with pytest.raises(MeasurementError, match="reference"):
        breakdown(currents, 1.2)


@pytest.mark.parametrize("name", ["supply", "supply_second", "vcmo_divider", *BLOCKS])
def test_a_missing_current_fails(name):
    with pytest.raises(MeasurementError, match=name):
        breakdown(run_currents(**{name: None}), 1.2)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_a_supply_that_is_not_positive_fails(vdd):
    with pytest.raises(MeasurementError):
        breakdown(run_currents(), vdd)


def test_a_reversed_meter_fails():
    currents = run_currents(**{name: -value for name, value in CURRENTS.items()},
                           supply=-SUPPLY, supply_first=-SUPPLY, supply_second=-SUPPLY)
    with pytest.raises(MeasurementError, match="not a load"):
        breakdown(currents, 1.2)


def test_command_line_prints_the_figures(tmp_path):
    folder = write_run(tmp_path / "typical")
    result = run_module("usvar.measure.power", folder / "currents.txt", folder / "levels.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ota1_uw"] == pytest.approx(180)


@pytest.mark.parametrize("case", ["empty.txt", "currents_unset.txt", "currents_ragged.txt", "currents_nan.txt", "missing.txt"])
def test_garbled_or_missing_currents_fail(tmp_path, case):
    folder = write_run(tmp_path / "typical")
    assert main([str(CASES / case), str(folder / "levels.txt")]) != 0


def test_levels_without_a_supply_fail(tmp_path):
    folder = write_run(tmp_path / "typical")
    (folder / "levels.txt").write_text("vcmo 0.6\n")
    assert main([str(folder / "currents.txt"), str(folder / "levels.txt")]) != 0


def test_table_has_a_column_pair_for_each_corner(tmp_path):
    typical = write_run(tmp_path / "typical")
    slow = write_run(tmp_path / "slow_cold", vdd=1.08)
    text = table([typical, slow])
    assert "| typical uA | typical uW | slow_cold uA | slow_cold uW |" in text
    assert "| OTA 1 | 150.000 | 180.00 | 150.000 | 162.00 |" in text
    assert "| CPU of the run (s) | 123.4 | " in text


def test_table_without_cpu_time_or_currents_fails(tmp_path):
    write_run(tmp_path / "typical", cpu=False)
    with pytest.raises(MeasurementError, match="cpu"):
        table([tmp_path / "typical"])
    assert main(["--table", str(tmp_path / "absent")]) != 0


THD_RECORD = """# Recorded by make thd-level
level_mvpp input_check output_mvpp thd_db cpu_s status
270 whole 269.99 -85.8 214.2 ok
540 whole 539.98 -97.8 232.2 ok
1200 whole - - 410.5 failed: error: the input pins carried 1168.3 mVpp where the deck meant 1200 mVpp
1200 after_first_period 1162.4 -64.9 280.1 ok
"""


def test_thd_record_keeps_its_failed_runs(tmp_path):
    from usvar.reports.plots import read_thd_level

    path = tmp_path / "thd_level.txt"
    path.write_text(THD_RECORD)
    rows = read_thd_level(path)
    assert [row["level_mvpp"] for row in rows] == [270, 540, 1200, 1200]
    assert rows[1]["thd_db"] == pytest.approx(-97.8)
    assert rows[2]["output_mvpp"] is None and rows[2]["status"].startswith("failed")
    assert rows[3]["input_check"] == "after_first_period" and rows[3]["output_mvpp"] == pytest.approx(1162.4)


@pytest.mark.parametrize("text", [
    "",
    THD_RECORD.replace("level_mvpp input_check", "level check"),
    THD_RECORD.replace("540 whole 539.98 -97.8 232.2 ok", "540 whole 539.98 -97.8 ok"),
    THD_RECORD.replace("540 whole 539.98 -97.8 232.2 ok", "540 whole - -97.8 232.2 ok"),
    THD_RECORD.replace("540 whole 539.98 -97.8 232.2 ok", "540 whole 539.98 low 232.2 ok"),
    THD_RECORD.replace("540 whole", "540 partly"),
    THD_RECORD.replace("failed:", "skipped:"),
])
def test_garbled_thd_record_fails(tmp_path, text):
    from usvar.reports.plots import read_thd_level

    path = tmp_path / "thd_level.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_thd_level(path)

