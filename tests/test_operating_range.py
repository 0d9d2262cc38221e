from pathlib import Path

import pytest

from usvar.operating_range import Combination, collect, combinations, folders, main
from usvar.oppoint import read_peaks
from usvar.records import MeasurementError

HELD = (Path(__file__).parent / "cases" / "oppoint_held.txt").read_text()
CARRIER = "thd_db = -92.5\nthd_fitted_db = -95\noutput_fitted_mvpp = 540\nthd_v2_db = -80.25\noutput_v2_fitted_mvpp = 756\n"


def device_lines(margins, ota="xota2"):
    """Rows of two NMOS cascodes with the given (quiescent, positive, negative) margins in mV."""
    lines = []
    for device, (quiescent, positive, negative) in margins.items():
        for point, margin in (("quiescent", quiescent), ("positive", positive), ("negative", negative)):
            lines.append(f"{point} {ota}.{device} {0.15 + margin / 1000:.4f} 0.15\n")
    return "".join(lines)


def write_run(root, combination, devices=None, carrier=CARRIER, peaks="xota1 0.125\nxota2 0.175\n", held=HELD):
    name = f"{combination.corner}_temp_{combination.temp:.1f}_vdd_{combination.vdd:g}"
    oppoint = root / "oppoint" / name
    oppoint.mkdir(parents=True, exist_ok=True)
    (oppoint / "post.log").write_text("devices_short = 0\n")
    (oppoint / "devices.txt").write_text(devices or device_lines({"xcascnp": (200, 380, 20), "xcascnn": (200, 20, 380)}))
    if peaks is not None:
        (oppoint / "peaks.txt").write_text(peaks)
    if held is not None:
        (oppoint / "figures.txt").write_text(held)
    folder = root / "carrier" / name
    folder.mkdir(parents=True, exist_ok=True)
    if carrier is not None:
        (folder / "post.log").write_text(carrier)


def sweep(root, changes=None):
    changes = changes or {}
    for combination in combinations():
        write_run(root, combination, **changes.get(combination, {}))
    return collect(root / "oppoint", root / "carrier")


def test_twelve_combinations_in_order():
    labels = [combination.label for combination in combinations()]
    assert len(labels) == 12
    assert labels[0] == "tt 1.08 V -40 C" and labels[-1] == "ff 1.32 V 85 C"


def test_folders_by_combination(tmp_path):
    (tmp_path / "slow_cold_temp_85.0_vdd_1.08").mkdir()
    (tmp_path / "slow_cold").mkdir()
    assert list(folders(tmp_path)) == [Combination("slow_cold", 1.08, 85.0)]


def test_margins_and_levels(tmp_path):
    rows = sweep(tmp_path)
    row = rows[0]
    assert row.rest() == (pytest.approx(200.0), "xota2.xcascnn")
    assert row.peak()[0] == pytest.approx(20.0)
    # 756 over 540 mVpp puts V2 at 1.4 times the 125 mV of V1 a side
    assert row.v2_side_mv() == pytest.approx(175.0)
    assert row.holds()


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_device_in_both_orders(tmp_path, order):
    margins = list({"xcascpp": (90, 60, 5), "xcascnp": (70, -12, 300)}.items())[::order]
    devices = device_lines(dict(margins))
    hot = Combination("slow_cold", 1.08, 85.0)
    rows = sweep(tmp_path, {hot: {"devices": devices}})
    row = next(row for row in rows if row.combination == hot)
    assert row.rest() == (pytest.approx(70.0), "xota2.xcascnp")
    assert row.peak() == (pytest.approx(-12.0), "xota2.xcascnp", "positive")
    assert row.short() == ["xota2.xcascnp"]
    assert not row.holds()


def test_a_rest_margin_under_50_mv_is_short(tmp_path):
    devices = device_lines({"xboostpt": (49, 49, 49)}, ota="xota1")
    combination = combinations()[3]
    row = next(row for row in sweep(tmp_path, {combination: {"devices": devices}}) if row.combination == combination)
    assert row.short() == ["xota1.xboostpt"]


def test_v2_beyond_the_oppoint_peak_fails(tmp_path):
    carrier = CARRIER.replace("output_v2_fitted_mvpp = 756", "output_v2_fitted_mvpp = 800")
    combination = combinations()[5]
    rows = sweep(tmp_path, {combination: {"carrier": carrier}})
    row = next(row for row in rows if row.combination == combination)
    assert any("above the 175 mV" in failure for failure in row.failures)


def test_bound_noted_by_the_carrier_is_marked(tmp_path, capsys):
    carrier = "note: thd_db = -92.5 is a bound, not a measurement\n" + CARRIER
    sweep(tmp_path, {combination: {"carrier": carrier} for combination in combinations()})
    summary, devices = tmp_path / "summary.txt", tmp_path / "devices.txt"
    assert main(["--oppoint", str(tmp_path / "oppoint"), "--carrier", str(tmp_path / "carrier"),
                 "--summary", str(summary), "--devices", str(devices), "--title", "made by a test"]) == 0
    text = summary.read_text()
    assert text.startswith("# made by a test\n")
    assert "| tt | 1.08 | -40 | 2.40 | 200, xcascnn (OTA2) | 20, xcascnn (OTA2) positive | 0 of 2 | 175 | -92.5 (bound) | -80.2 | yes |" in text
    assert "## ff 1.32 V 85 C" in devices.read_text()
    assert "combinations_failed = 0" in capsys.readouterr().out


@pytest.mark.parametrize("change", [{"carrier": None}, {"carrier": "thd_db = -90\noutput_fitted_mvpp = 540\n"},
                                    {"carrier": "error: fit failed\n"}, {"peaks": None}, {"peaks": "xota1 0.125\n"},
                                    {"devices": "quiescent xota1.xinp 0.4\n"}])
def test_a_missing_or_garbled_run_fails(tmp_path, change, capsys):
    combination = combinations()[7]
    rows = sweep(tmp_path, {combination: change})
    row = next(row for row in rows if row.combination == combination)
    assert row.failures and not row.holds()
    status = main(["--oppoint", str(tmp_path / "oppoint"), "--carrier", str(tmp_path / "carrier"),
                   "--summary", str(tmp_path / "s.txt"), "--devices", str(tmp_path / "d.txt")])
    assert status != 0
    assert "error: " + combination.label in capsys.readouterr().err
    assert "failed" in (tmp_path / "s.txt").read_text()


def test_a_missing_combination_fails(tmp_path):
    sweep(tmp_path)
    (tmp_path / "oppoint" / "fast_hot_temp_85.0_vdd_1.32" / "devices.txt").unlink()
    rows = collect(tmp_path / "oppoint", tmp_path / "carrier")
    assert [row.combination.label for row in rows if row.failures] == ["ff 1.32 V 85 C"]


def test_no_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a folder"):
        collect(tmp_path / "none", tmp_path / "none")


@pytest.mark.parametrize("text", ["", "xota1 high\nxota2 0.175\n", "xota1 0.125 1\nxota2 0.175\n",
                                  "xota1 -0.1\nxota2 0.175\n"])
def test_garbled_peaks_fail(tmp_path, text):
    path = tmp_path / "peaks.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_peaks(path)


@pytest.mark.parametrize("held, message", [
    (None, "figures.txt"),
    (HELD.replace("converged_positive 1", "converged_positive 0"), "did not converge"),
    (HELD.replace("summing_cm_phase2_mv 4.2", "summing_cm_phase2_mv 49"), "had not settled"),
    (HELD.replace("op_error_quiescent_mv 0.35", "op_error_quiescent_mv 620"), "620 mV"),
    (HELD.replace("summing_cm_negative_mv 3.7\n", ""), "summing_cm_negative_mv"),
])
def test_a_combination_without_a_sound_held_point_is_refused(tmp_path, held, message):
    # the post log of such a run may still read clean, so the held figures are read again
    combination = combinations()[10]
    rows = sweep(tmp_path, {combination: {"held": held}})
    row = next(row for row in rows if row.combination == combination)
    assert not row.holds() and not row.table
    assert any(message in failure for failure in row.failures)
    assert [other for other in rows if other.failures] == [row]
