import numpy as np
import pytest

from conftest import write_wrdata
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
    settled = float(capsys.readouterr().out.split("=")[1])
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
    assert float(captured.out.split("=")[1]) == pytest.approx(60.0)
    assert "record length" in captured.err
