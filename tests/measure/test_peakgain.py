import os
import subprocess
import sys
from pathlib import Path

import pytest

from usvar.measure.peakgain import main, summarise
from usvar.measure.records import MeasurementError, read_figures

ROOT = Path(__file__).resolve().parents[2]
PEAKS = Path(__file__).parents[1] / "cases" / "ota_peaks.txt"
LEAST = "gain_peak_phase2_ota2_negative_db"


def case(**changes):
    return read_figures(PEAKS) | changes


def test_the_eight_gains_and_the_least():
    summary = summarise(case())
    assert summary["gain_peak_db"] == 56.9
    assert summary[LEAST] == 56.9
    assert summary["gain_peak_phase1_ota1_positive_db"] == 71.9
    assert summary["gain_peak_phase2_ota1_negative_db"] == 71.9
    assert summary["gain_peak_phase1_ota2_positive_db"] == 57.1
    assert len([name for name in summary if name.startswith("gain_peak_phase")]) == 8


def test_peaks_and_the_worst_held_point():
    summary = summarise(case())
    assert summary["peak_ota1_mv"] == pytest.approx(125.0)
    assert summary["peak_ota2_mv"] == pytest.approx(180.0)
    assert summary["peak_op_error_mv"] == pytest.approx(0.10)
    assert summary["peak_summing_cm_mv"] == pytest.approx(8.5)


@pytest.mark.parametrize("first, second", [(50.0, 55.0), (55.0, 50.0)])
def test_least_gain_in_both_orders(first, second):
    summary = summarise(case(gain_peak_phase1_ota1_positive_db=first, gain_peak_phase2_ota2_negative_db=second))
    assert summary["gain_peak_db"] == 50.0
    assert summary["gain_peak_phase1_ota1_positive_db"] == first
    assert summary[LEAST] == second


@pytest.mark.parametrize("first, second", [(0.3, 2.9), (2.9, 0.3)])
def test_worst_held_point_in_both_orders(first, second):
    summary = summarise(case(op_error_phase1_ota2_negative_mv=first, op_error_phase2_ota1_positive_mv=second,
                             summing_cm_phase1_ota1_negative_mv=5 * first, summing_cm_phase2_ota2_positive_mv=5 * second))
    assert summary["peak_op_error_mv"] == pytest.approx(2.9)
    assert summary["peak_summing_cm_mv"] == pytest.approx(14.5)


@pytest.mark.parametrize("change, message", [
    ({"converged_phase2_ota1_positive": 0}, "OTA1 in phase 2 at the positive peak did not converge"),
    ({"op_error_phase1_ota2_negative_mv": 5.2}, "lies 5.2 mV"),
    ({"summing_cm_phase2_ota2_positive_mv": 20.5}, "20.5 mV from VCMI"),
    ({"common_mode_phase1_ota1_negative_mv": -6.0}, "common mode by -6 mV"),
    # a swing at the peak alone, at four times it, or of the other sign
    ({"swing_phase1_ota1_positive_mv": 125.0}, "swings 125 mV where the deck meant 250 mV"),
    ({"swing_phase2_ota2_positive_mv": 720.0}, "swings 720 mV"),
    ({"swing_phase2_ota2_negative_mv": 359.97}, "meant -360 mV"),
    # a gain read on the wrong side, or above the first pole
    ({"gain_peak_phase1_ota2_positive_deg": 179.2}, "phase of 179.2 deg"),
    ({"gain_peak_phase2_ota1_negative_deg": -12.0}, "phase of -12 deg"),
    # the clocked transient that every point is shifted from
    ({"summing_cm_phase1_mv": 49.0}, "had not settled"),
    ({"op_error_phase2_mv": 6.0}, "phase 2 lies 6"),
])
def test_a_point_off_its_place_fails(change, message):
    with pytest.raises(MeasurementError, match=message):
        summarise(case(**change))


def test_a_phase_just_inside_its_limit_passes():
    assert summarise(case(gain_peak_phase1_ota1_positive_deg=-9.9))["gain_peak_db"] == 56.9


@pytest.mark.parametrize("value", [0.0, -0.125])
def test_a_peak_that_is_no_peak_fails(value):
    with pytest.raises(MeasurementError, match="no peak"):
        summarise(case(peak_ota1_v=value))


@pytest.mark.parametrize("name", ["peak_ota2_v", "gain_peak_phase2_ota2_negative_db", "gain_peak_phase1_ota1_positive_deg",
                                  "converged_phase1_ota2_negative", "op_error_phase2_ota1_negative_mv",
                                  "summing_cm_phase1_ota1_positive_mv", "swing_phase2_ota2_positive_mv",
                                  "common_mode_phase1_ota2_positive_mv", "summing_cm_phase2_mv"])
def test_a_missing_figure_fails(name):
    figures = case()
    del figures[name]
    with pytest.raises(MeasurementError, match=name):
        summarise(figures)


def test_command_line(capsys):
    assert main([str(PEAKS)]) == 0
    out = capsys.readouterr().out
    assert "gain_peak_db = 56.9\n" in out
    assert "gain_peak_phase1_ota2_negative_db = 57\n" in out


@pytest.mark.parametrize("line", ["gain_peak_phase1_ota1_positive_db", "gain_peak_phase1_ota1_positive_db high",
                                  "peak_ota1_v 0.125 V", "op_error_phase1_ota1_positive_mv nan"])
def test_a_garbled_line_fails(tmp_path, line, capsys):
    path = tmp_path / "figures.txt"
    path.write_text(PEAKS.read_text() + line + "\n")
    assert main([str(path)]) != 0
    assert "not a 'name value' pair" in capsys.readouterr().err


def test_an_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "figures.txt"
    path.write_text("")
    assert main([str(path)]) != 0
    assert "error" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.txt")]) != 0


# the bench's post, which reads the loops first and the peaks after them

def loop_figures():
    figures = {}
    for ota in (1, 2):
        for phase in (1, 2):
            figures |= {f"gain_ota{ota}_phase{phase}_db": 80.0, f"pm_ota{ota}_phase{phase}_deg": 95.0,
                        f"cm_pm_ota{ota}_phase{phase}_deg": 145.0, f"psr_ota{ota}_phase{phase}_db": 140.0,
                        f"ugf_ota{ota}_phase{phase}_mhz": 11.0}
            for side in ("p", "n"):
                figures |= {f"booster_pm_ota{ota}{side}_phase{phase}_deg": 68.0,
                            f"booster_ugf_ota{ota}{side}_phase{phase}_mhz": 14.0,
                            f"booster_gm_ota{ota}{side}_phase{phase}_db": 27.0}
    return "".join(f"{name} {value}\n" for name, value in figures.items())


def run_post(folder: Path) -> subprocess.CompletedProcess:
    (folder / "levels.txt").write_text("vdd 1.0798\nvcmo 0.5395\nvcmi 0.3\n")
    (folder / "cpu.txt").write_text("user_s 120.5\nsystem_s 0.4\n")
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.08"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ota.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_the_bench_post_prints_the_loops_and_the_peaks(tmp_path):
    (tmp_path / "figures.txt").write_text(loop_figures() + PEAKS.read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "gain_phase1_db = 80\n" in result.stdout
    assert "gain_peak_db = 56.9\n" in result.stdout
    assert "cpu_s = 120.9\n" in result.stdout


def test_the_bench_post_fails_without_the_peaks(tmp_path):
    (tmp_path / "figures.txt").write_text(loop_figures() + PEAKS.read_text().replace("converged_phase2_ota2_negative 1\n", ""))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "converged_phase2_ota2_negative" in result.stderr
    assert "cpu_s" not in result.stdout
