import shutil
from pathlib import Path

import pytest

from usvar.reports.operating_range import Combination, collect, combinations, folders, main, summary
from usvar.measure.oppoint import read_peaks
from usvar.measure.records import MeasurementError

CASES = Path(__file__).parents[1] / "cases"
HELD = (CASES / "oppoint_held.txt").read_text()
OTA = (CASES / "ota_range.txt").read_text()
OTA_POST = "gain_phase1_db = 80.2\ngain_phase2_db = 80.5\ngain_peak_db = 78\ncpu_s = 106.5\n"
CARRIER = "thd_db = -92.5\nthd_fitted_db = -95\noutput_fitted_mvpp = 540\nthd_v2_db = -80.25\noutput_v2_fitted_mvpp = 756\n"


def device_lines(margins, ota="xota2"):
    """Rows of two NMOS cascodes with the given (quiescent, positive, negative) margins in mV."""
    lines = []
    for device, (quiescent, positive, negative) in margins.items():
        for point, margin in (("quiescent", quiescent), ("positive", positive), ("negative", negative)):
            lines.append(f"{point} {ota}.{device} {0.15 + margin / 1000:.4f} 0.15\n")
    return "".join(lines)


def ota_figures(**changes):
    """The ota case with some figures set to other values, or left out where the value is None."""
    lines = []
    for line in OTA.splitlines():
        name = line.split()[0]
        if name not in changes:
            lines.append(line)
        elif changes[name] is not None:
            lines.append(f"{name} {changes.pop(name)}")
        else:
            changes.pop(name)
    assert not changes, f"no such figure in the case: {changes}"
    return "\n".join(lines) + "\n"


def write_run(root, combination, devices=None, carrier=CARRIER, peaks="xota1 0.125\nxota2 0.175\n", held=HELD,
              ota=OTA, ota_post=OTA_POST):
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
    folder = root / "ota" / name
    folder.mkdir(parents=True, exist_ok=True)
    if ota is not None:
        (folder / "figures.txt").write_text(ota)
    if ota_post is not None:
        (folder / "post.log").write_text(ota_post)


def sweep(root, changes=None):
    changes = changes or {}
    for combination in combinations():
        write_run(root, combination, **changes.get(combination, {}))
    return collect(root / "oppoint", root / "carrier", root / "ota")


def arguments(root, summary="s.txt", devices="d.txt"):
    return ["--oppoint", str(root / "oppoint"), "--carrier", str(root / "carrier"), "--ota", str(root / "ota"),
            "--summary", str(root / summary), "--devices", str(root / devices)]


def row_at(rows, combination):
    return next(row for row in rows if row.combination == combination)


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
    assert main(arguments(tmp_path, "summary.txt", "devices.txt") + ["--title", "made by a test"]) == 0
    text = (tmp_path / "summary.txt").read_text()
    assert text.startswith("# made by a test\n")
    assert ("| tt | 1.08 | -40 | 2.40 | 200, xcascnn (OTA2) | 20, xcascnn (OTA2) positive | 0 of 2 | 80.2 | 80.5 | "
            "78.0, OTA2 phase 2 positive | 175 | -92.5 (bound) | -80.2 | yes |") in text
    assert "## ff 1.32 V 85 C" in (tmp_path / "devices.txt").read_text()
    out = capsys.readouterr().out
    assert "combinations_failed = 0" in out and "combinations_low_gain = 0" in out


@pytest.mark.parametrize("change", [{"carrier": None}, {"carrier": "thd_db = -90\noutput_fitted_mvpp = 540\n"},
                                    {"carrier": "error: fit failed\n"}, {"peaks": None}, {"peaks": "xota1 0.125\n"},
                                    {"devices": "quiescent xota1.xinp 0.4\n"}])
def test_a_missing_or_garbled_run_fails(tmp_path, change, capsys):
    combination = combinations()[7]
    rows = sweep(tmp_path, {combination: change})
    row = next(row for row in rows if row.combination == combination)
    assert row.failures and not row.holds()
    assert main(arguments(tmp_path)) != 0
    assert "error: " + combination.label in capsys.readouterr().err
    assert "failed" in (tmp_path / "s.txt").read_text()


def test_a_missing_combination_fails(tmp_path):
    sweep(tmp_path)
    (tmp_path / "oppoint" / "fast_hot_temp_85.0_vdd_1.32" / "devices.txt").unlink()
    rows = collect(tmp_path / "oppoint", tmp_path / "carrier", tmp_path / "ota")
    assert [row.combination.label for row in rows if row.failures] == ["ff 1.32 V 85 C"]


def test_no_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a folder"):
        collect(tmp_path / "none", tmp_path / "none", tmp_path / "none")


def test_no_ota_folder_fails(tmp_path, capsys):
    sweep(tmp_path)
    shutil.rmtree(tmp_path / "ota")
    assert main(arguments(tmp_path)) != 0
    assert "not a folder" in capsys.readouterr().err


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


# gains at rest and at the peaks, from the ota runs

def test_gains_at_rest_and_at_the_peaks(tmp_path):
    row = sweep(tmp_path)[0]
    assert row.ota["gain_phase1_db"] == pytest.approx(80.2)
    assert row.ota["gain_phase2_db"] == pytest.approx(80.5)
    assert row.peak_gain() == (pytest.approx(78.0), 2, 2, "positive")
    assert row.ota["gain_peak_db"] == pytest.approx(78.0)
    assert not row.low_gain() and row.holds()


@pytest.mark.parametrize("order", [1, -1])
def test_least_peak_gain_and_its_place_in_both_orders(tmp_path, order):
    low = dict(zip(["gain_peak_phase1_ota1_negative_db", "gain_peak_phase2_ota2_positive_db"], [61.5, 66.0][::order]))
    combination = combinations()[2]
    row = row_at(sweep(tmp_path, {combination: {"ota": ota_figures(**low)}}), combination)
    gain, ota, phase, point = row.peak_gain()
    assert gain == pytest.approx(61.5)
    assert (ota, phase, point) == ((1, 1, "negative") if order == 1 else (2, 2, "positive"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_rest_gain_in_both_orders(tmp_path, order):
    rest = dict(zip(["gain_ota1_phase2_db", "gain_ota2_phase2_db"], [70.25, 75.5][::order]))
    combination = combinations()[4]
    row = row_at(sweep(tmp_path, {combination: {"ota": ota_figures(**rest)}}), combination)
    assert row.ota["gain_phase2_db"] == pytest.approx(70.25)
    assert row.ota["gain_phase1_db"] == pytest.approx(80.2)


@pytest.mark.parametrize("gain, holds", [(62.0, True), (61.9, False), (31.0, False)])
def test_holds_needs_62_db_at_every_peak(tmp_path, gain, holds, capsys):
    combination = Combination("slow_cold", 1.08, 85.0)
    figures = ota_figures(gain_peak_phase1_ota2_negative_db=gain)
    rows = sweep(tmp_path, {combination: {"ota": figures}})
    row = row_at(rows, combination)
    assert not row.failures and row.holds() is holds
    text = summary(rows)
    line = next(line for line in text.splitlines() if line.startswith("| ss | 1.08 | 85 |"))
    assert line.endswith(f" {gain:.1f}, OTA2 phase 1 negative | 175 | -92.5 | -80.2 | {'yes' if holds else 'no'} |")
    assert ("ss 1.08 V 85 C: the gain at a peak is under 62 dB" in text) is not holds
    assert main(arguments(tmp_path)) == 0
    assert f"combinations_low_gain = {0 if holds else 1}" in capsys.readouterr().out


def test_the_devices_record_lists_every_peak_gain(tmp_path):
    sweep(tmp_path)
    assert main(arguments(tmp_path)) == 0
    text = (tmp_path / "d.txt").read_text()
    assert "| 1 | OTA2 | 80.20 | 78.30 | 78.20 |" in text
    assert "| 2 | OTA2 | 80.50 | 78.00 | 78.10 |" in text
    assert text.count("| Phase | OTA |") == 12


@pytest.mark.parametrize("change, message", [
    ({"ota": None}, "figures.txt"),
    ({"ota_post": None}, "post.log"),
    ({"ota_post": "error: the bench wrote no gain_peak_phase1_ota1_positive_db\n"}, "wrote no gain_peak"),
    ({"ota_post": "gain_peak_db = nan\n"}, "not a finite number"),
    ({"ota": OTA + "gain_peak_phase1_ota1_positive_db high\n"}, "not a 'name value' pair"),
    ({"ota": ""}, "wrote no"),
    ({"ota": ota_figures(gain_peak_phase2_ota1_negative_db=None)}, "gain_peak_phase2_ota1_negative_db"),
    ({"ota": ota_figures(gain_ota2_phase1_db=None)}, "gain_ota2_phase1_db"),
    ({"ota": ota_figures(converged_phase1_ota2_positive=0)}, "did not converge"),
    ({"ota": ota_figures(op_error_phase2_ota2_negative_mv=5.5)}, "lies 5.5 mV"),
    ({"ota": ota_figures(summing_cm_phase1_mv=49)}, "had not settled"),
    ({"ota": ota_figures(swing_phase2_ota1_positive_mv=-249.97)}, "meant 250 mV"),
    ({"ota": ota_figures(gain_peak_phase1_ota2_negative_deg=179.5)}, "phase of 179.5 deg"),
])
def test_a_combination_without_a_valid_ota_run_is_refused(tmp_path, change, message, capsys):
    combination = combinations()[9]
    rows = sweep(tmp_path, {combination: change})
    row = row_at(rows, combination)
    assert not row.holds() and not row.ota
    assert any(failure.startswith("ota: ") and message in failure for failure in row.failures)
    assert [other for other in rows if other.failures] == [row]
    assert main(arguments(tmp_path)) != 0
    assert "error: " + combination.label in capsys.readouterr().err
    line = next(line for line in (tmp_path / "s.txt").read_text().splitlines()
                if line.startswith("| ff | 1.08 | 85 |"))
    assert line.endswith("| - | - | - | 175 | -92.5 | -80.2 | no |")


def test_a_missing_ota_run_is_refused(tmp_path):
    sweep(tmp_path)
    shutil.rmtree(tmp_path / "ota" / "typical_temp_85.0_vdd_1.32")
    rows = collect(tmp_path / "oppoint", tmp_path / "carrier", tmp_path / "ota")
    row = row_at(rows, Combination("typical", 1.32, 85.0))
    assert row.failures == [f"no ota run in {tmp_path / 'ota'}"]
    assert not row.holds()


@pytest.mark.parametrize("peak, ota", [("peak_ota2_v", 2), ("peak_ota1_v", 1)])
def test_ota_peaks_under_the_swing_fail(tmp_path, peak, ota):
    # V1 runs 125 mV a side and V2 175 mV with this carrier
    value = {2: 0.17, 1: 0.0625}[ota]
    figures = ota_figures(**{peak: value, f"swing_phase1_ota{ota}_positive_mv": 2e3 * value,
                             f"swing_phase2_ota{ota}_positive_mv": 2e3 * value,
                             f"swing_phase1_ota{ota}_negative_mv": -2e3 * value,
                             f"swing_phase2_ota{ota}_negative_mv": -2e3 * value})
    combination = combinations()[6]
    row = row_at(sweep(tmp_path, {combination: {"ota": figures}}), combination)
    level = {2: 175, 1: 125}[ota]
    assert any(f"V{ota} runs {level} mV a side" in failure and f"OTA{ota} peaks of ota" in failure
               for failure in row.failures)
    assert not row.holds()
