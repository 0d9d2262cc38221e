import math

import numpy as np
import pytest

from conftest import run_module
from usvar.design.poles import pole_from_response
from usvar.measure.records import MeasurementError
from usvar.measure.response import COLUMNS, line, phase_deg, point, read_points
from usvar.measure.tones import fit

RATE = 1.0e6
F0 = 36.6e3
FIRST = 28


def held(frequency, count=103, tone=0.1, lag_deg=0.0, mode=0.1):
    """Input and V1 at the held instants: a steady tone lagging the input, and a decaying mode at f0."""
    radius, angle = pole_from_response(F0, 10.0, RATE)
    index = np.arange(FIRST, FIRST + count)
    instants = index * 1e-6 + 0.49e-6
    stimulus = 0.27 * np.sin(2 * math.pi * frequency * instants)
    output = (tone * np.sin(2 * math.pi * frequency * instants - math.radians(lag_deg))
              + mode * radius ** (index - FIRST) * np.cos(angle * index + 0.3) + 0.4e-3)
    return stimulus, output


# Off f0 under the natural mode

@pytest.mark.parametrize("frequency", [20e3, 30e3, 34e3, 39e3, 44e3, 60e3])
@pytest.mark.parametrize("mode", [0.05, 0.2])
def test_tone_off_f0_under_a_mode_at_f0(frequency, mode):
    _, output = held(frequency, tone=0.03, mode=mode)
    result = fit(output, RATE, frequency, 5)
    assert result.fundamental == pytest.approx(0.03, rel=1e-6)
    assert result.mode_response(RATE)[0] == pytest.approx(F0, rel=1e-6)


@pytest.mark.parametrize("lag_deg", [-150.0, -60.0, 0.0, 60.0, 150.0])
def test_phase_against_the_input(lag_deg):
    stimulus, output = held(30e3, lag_deg=lag_deg)
    assert phase_deg(output, stimulus, RATE, 30e3) == pytest.approx(-lag_deg, abs=1e-6)


def test_phase_wraps_into_half_a_turn():
    stimulus, output = held(44e3, lag_deg=200.0)
    assert phase_deg(output, stimulus, RATE, 44e3) == pytest.approx(160.0, abs=1e-6)


# A run folder

def write_run(folder, frequency, lag_deg, post):
    """A run folder as the carrier bench leaves it, with records stepped once a clock period."""
    folder.mkdir(parents=True, exist_ok=True)
    stimulus, output = held(frequency, lag_deg=lag_deg)
    time = np.concatenate([[0.0], np.repeat(np.arange(FIRST, FIRST + len(output)) * 1e-6, 2)
                           + np.tile([0.2e-6, 0.8e-6], len(output))])
    for name, values in (("vin.txt", stimulus), ("v1.txt", output)):
        steps = np.concatenate([[values[0]], np.repeat(values, 2)])
        np.savetxt(folder / name, np.column_stack([time, steps]), fmt="%.12e")
    (folder / "post.log").write_text(post)
    return folder


POST = "vdd_mean_v = 1.2\ninput_mvpp = 540.1\nthd_db = -80.5\noutput_mvpp = 41.3\ngain_db = -22.33\nmode_mv = 8\ncpu_s = 401.5\n"


def test_point_of_a_run_folder(tmp_path):
    folder = write_run(tmp_path / "typical", 20e3, 100.0, POST)
    found = point(folder, 20e3, 28e-6, 130.6e-6, 0.49e-6)
    assert found["gain_db"] == -22.33
    assert found["output_mvpp"] == 41.3
    assert found["cpu_s"] == 401.5
    assert found["phase_deg"] == pytest.approx(-100.0, abs=1e-3)
    assert line(found).split()[0] == "20000"


@pytest.mark.parametrize(
    "post, message",
    [(None, "cannot read"), ("error: no fundamental at 20000 Hz\n", "no fundamental"),
     (POST.replace("gain_db = -22.33\n", ""), "no gain_db"), (POST.replace("-22.33", "-22.3x"), "not a finite number")],
    ids=["missing", "error", "no_gain", "garbled"],
)
def test_failed_runs_fail(tmp_path, post, message):
    folder = write_run(tmp_path / "typical", 20e3, 100.0, post or "")
    if post is None:
        (folder / "post.log").unlink()
    with pytest.raises(MeasurementError, match=message):
        point(folder, 20e3, 28e-6, 130.6e-6, 0.49e-6)


def test_command_line_row_and_header(tmp_path):
    folder = write_run(tmp_path / "typical", 60e3, -30.0, POST)
    header = run_module("usvar.measure.response", "--header")
    assert header.stdout.split() == ["#", *COLUMNS]
    done = run_module("usvar.measure.response", folder, "--freq", 60e3, "--start", 28e-6, "--stop", 130.6e-6)
    assert done.returncode == 0, done.stderr
    values = dict(zip(COLUMNS, map(float, done.stdout.split())))
    assert values["frequency_hz"] == 60e3
    assert values["phase_deg"] == pytest.approx(30.0, abs=1e-3)
    failed = run_module("usvar.measure.response", tmp_path / "nothing", "--freq", 60e3, "--start", 28e-6, "--stop", 130.6e-6)
    assert failed.returncode != 0
    assert failed.stdout == ""
    assert failed.stderr.startswith("error: ")


# The record

RECORD = """# Recorded by make carrier-frequencies
# frequency_hz gain_db phase_deg output_mvpp thd_db cpu_s
20000 -22.2 95.1 41.5 -70.0 400
30000 -12.3 80.0 130.0 -75.0 401
# 34000 Hz failed: error: no fundamental
60000 -20.3 -96.0 52.0 -80.0 402
"""


def test_record_reads_back(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD)
    points = read_points(path)
    assert list(points) == list(COLUMNS)
    assert points["frequency_hz"].tolist() == [20000, 30000, 60000]
    assert points["gain_db"].tolist() == [-22.2, -12.3, -20.3]
    assert points["phase_deg"][2] == -96.0


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no '# frequency_hz"),
        ("# frequency_hz gain_db\n", "no runs"),
        ("20000 -22.2\n# frequency_hz gain_db\n", "before"),
        ("# frequency_hz gain_db\n20000 -22.2 1\n", "2 were expected"),
        ("# frequency_hz gain_db\n20000 low\n", "not a row"),
        ("# frequency_hz gain_db\n20000 nan\n", "non-finite"),
        ("# frequency_hz gain_db\n30000 -12.3\n20000 -22.2\n", "rising"),
        ("# frequency_hz gain_db\n20000 -22.2\n20000 -22.2\n", "rising"),
        ("# frequency_hz phase_deg\n20000 95\n", "need gain_db"),
    ],
    ids=["empty", "header_only", "row_first", "ragged", "not_a_number", "nan", "falling", "repeated", "no_gain"],
)
def test_garbled_records_fail(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_points(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_points(tmp_path / "none.txt")
