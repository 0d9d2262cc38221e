import math

import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from usvar.measure.drive import level, meant
from usvar.measure.records import MeasurementError

F0 = 36.6e3


def input_file(name, peak, kick=1.0, periods=None, residue=0.0, stop=84e-6):
    """Differential input pins as ngspice writes them, a sine from time zero as the decks make it."""
    time = np.arange(0, stop, 0.05e-6)
    differential = peak * meant(time, F0, kick, periods) + np.where(time > 40e-6, residue, 0.0)
    return write_wrdata(name, time, 0.6 + differential / 2, 0.6 - differential / 2)


def run_cli(*arguments):
    return run_module("usvar.measure.drive", *arguments)


def test_level_of_a_kicked_sine():
    instants = 0.49e-6 + 1e-6 * np.arange(120)
    samples = 0.27 * meant(instants, F0, kick=3.71)
    amplitude, misfit = level(instants, samples, F0, kick=3.71)
    assert amplitude == pytest.approx(0.27, rel=1e-12)
    assert misfit < 1e-12


def test_swapped_pins_read_a_negative_level():
    instants = 0.49e-6 + 1e-6 * np.arange(80)
    amplitude, _ = level(instants, -0.5 * meant(instants, F0, periods=0.5), F0, periods=0.5)
    assert amplitude == pytest.approx(-0.5)


@pytest.mark.parametrize("samples", [np.ones(5), np.full(40, np.nan)], ids=["short", "nan"])
def test_garbled_input_fails(samples):
    with pytest.raises(MeasurementError):
        level(0.49e-6 + 1e-6 * np.arange(samples.size), samples, F0)


@pytest.mark.parametrize("wanted, passes", [(1000, True), (1009, True), (991, True), (1020, False), (980, False), (500, False), (2000, False)])
def test_burst_level_against_what_was_meant(wanted, passes):
    path = input_file("generated_drive_burst.txt", 0.5, periods=0.5)
    done = run_cli(path, "--column", 1, "--minus", 3, "--freq", F0, "--mvpp", wanted, "--periods", 0.5,
                   "--start", 0, "--offset", 0.49e-6)
    assert (done.returncode == 0) == passes, done.stderr
    if passes:
        found = figures(done.stdout)
        assert found["input_mvpp"] == pytest.approx(1000, rel=1e-4)


def test_kicked_carrier_against_what_was_meant():
    path = input_file("generated_drive_carrier.txt", 0.27, kick=3.71, stop=130e-6)
    arguments = ["--column", 1, "--minus", 3, "--freq", F0, "--mvpp", 540, "--start", 0, "--offset", 0.49e-6]
    done = run_cli(path, *arguments, "--kick", 3.71)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["input_mvpp"] == pytest.approx(540, rel=1e-4)
    assert run_cli(path, *arguments).returncode != 0


@pytest.mark.parametrize("periods, residue", [(1.5, 0.0), (0.5, 0.01)], ids=["burst_too_long", "offset_after_burst"])
def test_input_that_is_not_quiet_after_the_burst_fails(periods, residue):
    path = input_file("generated_drive_burst.txt", 0.5, periods=periods, residue=residue)
    done = run_cli(path, "--column", 1, "--minus", 3, "--freq", F0, "--mvpp", 1000, "--periods", 0.5,
                   "--start", 0, "--offset", 0.49e-6)
    assert done.returncode != 0
    assert "error" in done.stderr


def test_swapped_pins_fail():
    path = input_file("generated_drive_burst.txt", 0.5, periods=0.5)
    done = run_cli(path, "--column", 3, "--minus", 1, "--freq", F0, "--mvpp", 1000, "--periods", 0.5,
                   "--start", 0, "--offset", 0.49e-6)
    assert done.returncode != 0


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "not_a_number.txt", "time_reversed.txt"])
def test_bad_files_fail(cases, name):
    done = run_cli(cases / name, "--freq", F0, "--mvpp", 540)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")
