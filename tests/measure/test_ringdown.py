import math

import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from usvar.design.poles import pole_from_response
from usvar.measure.records import MeasurementError
from usvar.measure.ringdown import fit


def damped_sine(f0=36.6e3, q=10.0, fc=1.0e6, count=300, amplitude=0.2, phase=0.7, offset=0.6):
    radius, angle = pole_from_response(f0, q, fc)
    index = np.arange(count)
    return amplitude * radius**index * np.cos(angle * index + phase) + offset


def run_cli(*arguments):
    return run_module("usvar.measure.ringdown", *arguments)


# Known answers

@pytest.mark.parametrize("f0, q", [(36.6e3, 10.0), (30e3, 20.0), (40e3, 5.0), (36.6e3, 9.2)])
def test_exact_damped_sine(f0, q):
    result = fit(damped_sine(f0, q))
    assert result.f0 == pytest.approx(f0, rel=1e-6)
    assert result.q == pytest.approx(q, rel=1e-6)
    assert result.amplitude == pytest.approx(0.2, rel=1e-6)
    assert result.offset == pytest.approx(0.6, abs=1e-9)
    assert result.residual < 1e-9


def test_other_clock_rate():
    result = fit(damped_sine(f0=3.75e3, q=73.14, fc=102.4e3, count=2000), fc=102.4e3)
    assert result.f0 == pytest.approx(3.75e3, rel=1e-6)
    assert result.q == pytest.approx(73.14, rel=1e-6)


def test_one_cycle_is_enough():
    result = fit(damped_sine(count=28))
    assert result.f0 == pytest.approx(36.6e3, rel=1e-6)
    assert result.q == pytest.approx(10.0, rel=1e-6)


def test_noisy_damped_sine():
    generator = np.random.default_rng(20)
    samples = damped_sine() + generator.normal(0.0, 2e-4, 300)
    result = fit(samples)
    assert result.f0 == pytest.approx(36.6e3, rel=1e-3)
    assert result.q == pytest.approx(10.0, rel=1e-3)
    assert 1e-4 < result.residual < 0.02


def test_negative_phase_and_offset():
    result = fit(damped_sine(phase=-2.0, offset=-0.3, amplitude=0.05))
    assert result.q == pytest.approx(10.0, rel=1e-6)
    assert result.phase == pytest.approx(-2.0, abs=1e-6)
    assert result.offset == pytest.approx(-0.3, abs=1e-9)


# Garbled records

@pytest.mark.parametrize(
    "samples, message",
    [
        (damped_sine(count=24), "at least 25"),
        (damped_sine(count=26), "oscillate"),
        (np.where(np.arange(300) == 40, np.nan, damped_sine()), "non-finite"),
        (np.where(np.arange(300) == 40, np.inf, damped_sine()), "non-finite"),
        (np.full(300, 0.6), "flat"),
        (0.6 + 0.2 * 0.98 ** np.arange(300), "oscillate"),
        (0.2 * np.cos(0.23 * np.arange(300)) * 1.002 ** np.arange(300), "not damped"),
        (0.2 * np.cos(0.23 * np.arange(300)), "not damped"),
        (np.random.default_rng(3).normal(0.0, 0.1, 300), None),
        (np.sign(np.cos(0.23 * np.arange(300))) * 0.99 ** np.arange(300), "not a damped sine"),
    ],
    ids=["short", "under_a_cycle", "nan", "inf", "flat", "decay", "growing", "undamped", "noise", "square"],
)
def test_garbled_records_fail(samples, message):
    with pytest.raises(MeasurementError) as failure:
        fit(samples)
    if message:
        assert message in str(failure.value)


# Command line

def staircase(name, start_us=120, count=300, offset=0.0):
    """V1 held through phase 1 and stepped in phase 2, as differential outputs."""
    values = damped_sine(count=count, offset=0.0)
    time, positive = [], []
    for index, value in enumerate(values):
        cycle = (start_us + index) * 1e-6
        previous = values[index - 1] if index else 0.0
        time += [cycle + 0.5e-6, cycle + 0.52e-6, cycle + 0.98e-6, cycle + 1.0e-6 + 0.5e-6 - 1e-12]
        positive += [previous, value, value, value]
    time, positive = np.array(time), np.array(positive)
    return write_wrdata(name, time, offset + 0.6 + positive / 2, offset + 0.6 - positive / 2)


def test_cli_on_sampled_staircase():
    path = staircase("generated_ringdown_staircase.txt")
    done = run_cli(path, "--column", 1, "--minus", 3, "--start", 120e-6, "--period", 1e-6, "--offset", 0.9e-6)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["f0_khz"] == pytest.approx(36.6, rel=1e-6)
    assert found["q"] == pytest.approx(10.0, rel=1e-6)
    assert found["radius"] < 1


def test_cli_single_ended_column():
    path = staircase("generated_ringdown_staircase.txt")
    done = run_cli(path, "--column", 3, "--start", 120e-6, "--offset", 0.9e-6)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["q"] == pytest.approx(10.0, rel=1e-6)


def test_cli_window_too_short():
    path = staircase("generated_ringdown_staircase.txt")
    done = run_cli(path, "--column", 1, "--start", 120e-6, "--offset", 0.9e-6, "--stop", 143e-6)
    assert done.returncode != 0
    assert "at least 25" in done.stderr


@pytest.mark.parametrize(
    "name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "not_a_number.txt", "header_only.txt", "time_reversed.txt"]
)
def test_cli_bad_files_fail(cases, name):
    done = run_cli(cases / name, "--start", 0.0)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")
    assert done.stdout == ""


def test_cli_column_out_of_range():
    path = staircase("generated_ringdown_staircase.txt")
    done = run_cli(path, "--column", 4)
    assert done.returncode != 0
    assert "column 4" in done.stderr


def test_cli_start_outside_record():
    path = staircase("generated_ringdown_staircase.txt")
    done = run_cli(path, "--start", 10e-6)
    assert done.returncode != 0
    assert "outside the record" in done.stderr
