import math

import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from usvar.measure.harmonics import amplitudes
from usvar.design.poles import pole_from_response
from usvar.measure.tones import fit

RATE = 1.0e6
F0 = 36.6e3
FIRST = 28
COUNT = 36


def carrier(harmonics, noise=0.0, seed=3, count=COUNT, fundamental=0.27, mode=2e-3):
    """V1 once a period from FIRST on: the carrier, its harmonics in dBc, a decaying mode and white misfit."""
    radius, angle = pole_from_response(36.59e3, 10.0, RATE)
    index = np.arange(FIRST, FIRST + count)
    phase = 2 * math.pi * F0 / RATE * index
    samples = 1e-4 + fundamental * np.cos(phase + 1.0) + mode * radius ** (index - FIRST) * np.cos(angle * index + 0.4)
    for order, level_db in harmonics:
        samples += fundamental * 10 ** (level_db / 20) * np.cos(order * phase - 0.7 * order)
    return samples + noise * np.random.default_rng(seed).standard_normal(count)


def staircase(name, samples):
    """Differential outputs held through each period, sampled by the command line at 0.49 us."""
    time, positive = [], []
    for index, value in enumerate(samples):
        cycle = (FIRST + index) * 1e-6
        time += [cycle, cycle + 0.2e-6, cycle + 0.98e-6]
        positive += [value, value, value]
    time, positive = np.array(time), np.array(positive)
    return write_wrdata(name, time, 0.6 + positive / 2, 0.6 - positive / 2)


def run_cli(path, *extra):
    return run_module("usvar.measure.harmonics", path, "--freq", F0, "--column", 1, "--minus", 3, "--start", FIRST * 1e-6,
                      "--stop", (FIRST + COUNT) * 1e-6 - 0.01e-6, "--offset", 0.49e-6, "--min-periods", 1.3, *extra)


# Known answers

@pytest.mark.parametrize("second_db, third_db", [(-80.0, -95.0), (-95.0, -80.0)])
def test_each_harmonic_at_its_level(second_db, third_db):
    samples = carrier(((2, second_db), (3, third_db)))
    found = amplitudes(fit(samples, RATE, F0, 5, minimum_periods=1.3), samples)
    assert found[1][0] == pytest.approx(0.27, rel=1e-6)
    assert 20 * math.log10(found[2][0] / 0.27) == pytest.approx(second_db, abs=0.01)
    assert 20 * math.log10(found[3][0] / 0.27) == pytest.approx(third_db, abs=0.01)
    assert found[4][0] < 1e-9 and found[5][0] < 1e-9


def test_standard_errors_follow_the_misfit():
    # Over many periods, where the mode has rung out of the tones' way, white misfit of sigma
    # leaves each harmonic with an error near sigma sqrt(2 / N).
    sigma, count = 1e-6, 400
    samples = carrier(((2, -80.0),), noise=sigma, count=count)
    found = amplitudes(fit(samples, RATE, F0, 5), samples)
    expected = sigma * math.sqrt(2 / count)
    for order in (2, 3, 4, 5):
        assert 0.7 * expected < found[order][1] < 1.4 * expected


def test_errors_spread_as_the_misfit_says():
    # over many records the harmonic scatters about its value by its own standard error
    sigma, level = 1e-6, 27e-6
    values, errors = [], []
    for seed in range(40):
        samples = carrier(((3, 20 * math.log10(level / 0.27)),), noise=sigma, seed=seed)
        amplitude, error = amplitudes(fit(samples, RATE, F0, 5, minimum_periods=1.3), samples)[3]
        values.append(amplitude)
        errors.append(error)
    assert np.mean(values) == pytest.approx(level, abs=0.5 * np.mean(errors))
    assert np.std(values) == pytest.approx(np.mean(errors), rel=0.4)


def test_cli_prints_every_harmonic():
    path = staircase("generated_harmonics_carrier.txt", carrier(((2, -90.0), (3, -76.0)), noise=0.05e-6))
    done = run_cli(path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["fundamental_mv"] == pytest.approx(270.0, rel=1e-4)
    assert found["h2_db"] == pytest.approx(-90.0, abs=0.2)
    assert found["h3_db"] == pytest.approx(-76.0, abs=0.05)
    assert found["h3_uv"] == pytest.approx(1e6 * 0.27 * 10 ** (-76 / 20), rel=0.01)
    assert 0 < found["h3_error_uv"] < 0.1
    assert found["thd_fitted_db"] == pytest.approx(10 * math.log10(10**-9 + 10**-7.6), abs=0.1)
    assert found["thd_bound_db"] >= found["thd_fitted_db"]
    assert sorted(name for name in found if name.endswith("_uv") and name.startswith("h")) == [
        "h2_error_uv", "h2_uv", "h3_error_uv", "h3_uv", "h4_error_uv", "h4_uv", "h5_error_uv", "h5_uv"]


# Bad records

def test_cli_no_carrier_fails():
    path = staircase("generated_harmonics_quiet.txt", carrier((), fundamental=1e-6, mode=2e-3))
    done = run_cli(path)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")


def test_cli_too_few_harmonics_refused():
    path = staircase("generated_harmonics_carrier.txt", carrier(((2, -90.0),)))
    assert run_cli(path, "--harmonics", 1).returncode != 0


@pytest.mark.parametrize(
    "name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "not_a_number.txt", "header_only.txt", "time_reversed.txt"]
)
def test_cli_bad_files_fail(cases, name):
    done = run_module("usvar.measure.harmonics", cases / name, "--freq", F0)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")
    assert done.stdout == ""
