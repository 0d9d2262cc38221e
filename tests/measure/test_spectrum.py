import math

import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from usvar.measure.records import MeasurementError
from usvar.measure.spectrum import carrier, spur

RATE = 1.0e6
F0 = 36.6e3


def tone_record(count=273, amplitude=0.25, harmonics=(), extra=(), offset=0.6, rate=RATE, frequency=F0):
    """Sine with harmonics given as (order, level in dB, phase) and extra tones as (frequency, amplitude)."""
    index = np.arange(count)
    phase = 2 * math.pi * frequency / rate * index
    samples = offset + amplitude * np.cos(phase + 0.3)
    for order, level_db, shift in harmonics:
        samples += amplitude * 10 ** (level_db / 20) * np.cos(order * phase + shift)
    for tone_frequency, tone_amplitude in extra:
        samples += tone_amplitude * np.cos(2 * math.pi * tone_frequency / rate * index + 1.1)
    return samples


def run_cli(*arguments):
    return run_module("usvar.measure.spectrum", *arguments)


# Known answers

@pytest.mark.parametrize("count", [273, 300, 1000, 4096])
def test_peak_to_peak_of_sine(count):
    result = carrier(tone_record(count), RATE, F0)
    assert result.peak_to_peak == pytest.approx(0.5, rel=1e-4)
    assert result.amplitude == pytest.approx(0.25, rel=1e-4)


@pytest.mark.parametrize(
    "second_db, third_db",
    [(-60.0, -58.0), (-58.0, -60.0), (-50.0, -70.0), (-70.0, -50.0)],
)
def test_thd_of_harmonic_mix(second_db, third_db):
    record = tone_record(harmonics=((2, second_db, 1.0), (3, third_db, -0.4)))
    result = carrier(record, RATE, F0)
    expected = 10 * math.log10(10 ** (second_db / 10) + 10 ** (third_db / 10))
    assert result.thd_db == pytest.approx(expected, abs=0.2)
    assert 20 * math.log10(result.harmonics[2] / result.amplitude) == pytest.approx(second_db, abs=0.2)
    assert 20 * math.log10(result.harmonics[3] / result.amplitude) == pytest.approx(third_db, abs=0.2)


def test_fourth_and_fifth_harmonics_count():
    record = tone_record(harmonics=((4, -62.0, 0.0), (5, -64.0, 2.0)))
    expected = 10 * math.log10(10 ** -6.2 + 10 ** -6.4)
    assert carrier(record, RATE, F0).thd_db == pytest.approx(expected, abs=0.2)


def test_sixth_harmonic_ignored():
    record = tone_record(harmonics=((6, -40.0, 0.0),))
    assert carrier(record, RATE, F0).thd_db < -90


def test_harmonics_above_nyquist_skipped():
    frequency = 180e3
    record = tone_record(count=1000, frequency=frequency, harmonics=((2, -60.0, 0.0), (3, -40.0, 0.0)))
    result = carrier(record, RATE, frequency)
    assert sorted(result.harmonics) == [2]
    assert result.thd_db == pytest.approx(-60.0, abs=0.2)


def test_other_rate():
    record = tone_record(count=2000, rate=102.4e3, frequency=3.75e3)
    assert carrier(record, 102.4e3, 3.75e3).peak_to_peak == pytest.approx(0.5, rel=1e-4)


def test_spur_beside_carrier():
    record = tone_record(count=1000, extra=((125e3, 50e-6),))
    assert spur(record, RATE, 125e3) == pytest.approx(50e-6, rel=1e-3)


def test_spur_in_quiet_record():
    index = np.arange(1000)
    record = 0.6 + 50e-6 * np.cos(2 * math.pi * F0 / RATE * index) + 1e-6 * np.cos(2 * math.pi * 0.2 * index)
    assert spur(record, RATE, F0) == pytest.approx(50e-6, rel=1e-3)


# Garbled records

@pytest.mark.parametrize(
    "samples, rate, frequency, message",
    [
        (tone_record(count=200), RATE, F0, "periods"),
        (tone_record(count=10), RATE, F0, "too short"),
        (np.where(np.arange(273) == 7, np.nan, tone_record()), RATE, F0, "non-finite"),
        (np.full(273, 0.6), RATE, F0, "flat"),
        (tone_record(count=1000), 2 * RATE, F0, "no fundamental"),
        (tone_record(count=1000), RATE / 2, F0, "no fundamental"),
        (tone_record(), 0.0, F0, "not positive"),
        (tone_record(), RATE, 600e3, "Nyquist"),
        (tone_record(), RATE, 0.0, "Nyquist"),
        (tone_record(amplitude=0.0, extra=((100e3, 0.1),)), RATE, F0, "no fundamental"),
    ],
    ids=["few_periods", "short", "nan", "flat", "rate_high", "rate_low", "zero_rate", "above_nyquist", "zero_frequency", "zero_fundamental"],
)
def test_garbled_records_fail(samples, rate, frequency, message):
    with pytest.raises(MeasurementError, match=message):
        carrier(samples, rate, frequency)


# Command line

def carrier_file(name, amplitude=0.25, harmonics=(), ripple=0.0):
    """Differential outputs stepped at mid-period and held, sampled later in the period."""
    time = np.arange(0, 800e-6, 0.1e-6)
    held = np.floor(time / 1e-6 - 0.5)
    phase = 2 * math.pi * F0 * held * 1e-6
    differential = amplitude * np.cos(phase)
    for order, level_db in harmonics:
        differential += amplitude * 10 ** (level_db / 20) * np.cos(order * phase)
    differential += ripple * np.sin(phase)
    return write_wrdata(name, time, 0.6 + differential / 2, 0.6 - differential / 2)


def test_cli_carrier():
    path = carrier_file("generated_carrier.txt", harmonics=((2, -62.0), (3, -58.0)))
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 450e-6, "--stop", 723.2e-6,
                   "--offset", 0.9e-6, "--input-mvpp", 250)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["output_mvpp"] == pytest.approx(500.0, rel=1e-3)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert found["thd_db"] == pytest.approx(10 * math.log10(10 ** -6.2 + 10 ** -5.8), abs=0.2)


def test_cli_supply_spur():
    path = carrier_file("generated_spur.txt", amplitude=0.0, ripple=0.1e-3)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 400e-6, "--offset", 0.9e-6,
                   "--ripple-mvpp", 20)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["spur_mvpp"] == pytest.approx(0.2, rel=1e-3)
    assert found["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_cli_spur_inside_fundamental_lobe():
    path = carrier_file("generated_carrier.txt", harmonics=((2, -62.0), (3, -58.0)))
    done = run_cli(path, "--freq", F0, "--column", 1, "--start", 400e-6, "--offset", 0.9e-6, "--spur-freq", 40e3)
    assert done.returncode != 0
    assert "lobe" in done.stderr


@pytest.mark.parametrize(
    "name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "not_a_number.txt", "header_only.txt", "time_reversed.txt"]
)
def test_cli_bad_files_fail(cases, name):
    done = run_cli(cases / name, "--freq", F0)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")
    assert done.stdout == ""


def test_cli_no_carrier_in_quiet_record():
    path = carrier_file("generated_spur.txt", amplitude=0.0, ripple=0.1e-3)
    done = run_cli(path, "--freq", 100e3, "--column", 1, "--minus", 3, "--start", 400e-6, "--offset", 0.9e-6)
    assert done.returncode != 0
    assert "no fundamental" in done.stderr
