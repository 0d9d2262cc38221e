import math

import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from usvar.design.poles import pole_from_response
from usvar.measure.records import MeasurementError
from usvar.measure.spectrum import spur
from usvar.measure.tones import fit

RATE = 1.0e6
F0 = 36.6e3


def record(count=63, first=29, mode=0.6e-3, tone=6e-6, harmonics=(), natural=36.59e3, q=10.0, offset=0.7e-3,
           frequency=F0):
    """Samples from index first on: a decaying mode of the given amplitude at the first sample, a steady tone and its harmonics."""
    radius, angle = pole_from_response(natural, q, RATE)
    index = np.arange(first, first + count)
    phase = 2 * math.pi * frequency / RATE * index
    envelope = mode * radius ** (index - first)
    samples = offset + envelope * np.cos(angle * index + 0.4) + tone * np.cos(phase + 1.0)
    for order, level_db in harmonics:
        samples += tone * 10 ** (level_db / 20) * np.cos(order * phase - 0.7)
    return samples


# Known answers

@pytest.mark.parametrize("count", [63, 273])
def test_tone_under_a_decaying_mode_where_the_fft_fails(count):
    # 40 dB under the mode at the first sample and 10 Hz from it, so the window lobe holds mostly mode
    tone = 0.6e-3 / 100
    samples = record(count=count, first=120, tone=tone)
    if count >= 273:
        assert spur(samples, RATE, F0) > 2 * tone
    assert fit(samples, RATE, F0).fundamental == pytest.approx(tone, rel=0.05)


@pytest.mark.parametrize("count, first", [(63, 29), (111, 29), (273, 120)])
def test_short_and_long_records_agree(count, first):
    result = fit(record(count=count, first=first), RATE, F0)
    assert result.fundamental == pytest.approx(6e-6, rel=0.05)
    f0, q = result.mode_response(RATE)
    assert f0 == pytest.approx(36.59e3, rel=1e-4)
    assert q == pytest.approx(10.0, rel=1e-3)
    assert result.offset == pytest.approx(0.7e-3, rel=1e-3)


def test_mode_alone_leaves_no_tone():
    result = fit(record(tone=0.0), RATE, F0)
    assert result.fundamental < 1e-4 * 0.6e-3
    assert result.mode_amplitude > 0.1e-3


def test_tone_alone_leaves_no_mode():
    result = fit(record(mode=0.0, tone=0.25), RATE, F0)
    assert result.fundamental == pytest.approx(0.25, rel=1e-6)
    assert result.mode_amplitude < 1e-4 * 0.25


@pytest.mark.parametrize("second_db, third_db", [(-60.0, -70.0), (-70.0, -60.0)])
def test_harmonics_of_a_carrier(second_db, third_db):
    samples = record(count=102, first=28, mode=5e-3, tone=0.27, harmonics=((2, second_db), (3, third_db)))
    result = fit(samples, RATE, F0, harmonics=5)
    assert result.fundamental == pytest.approx(0.27, rel=1e-4)
    assert 20 * math.log10(result.tones[2] / 0.27) == pytest.approx(second_db, abs=0.1)
    assert 20 * math.log10(result.tones[3] / 0.27) == pytest.approx(third_db, abs=0.1)
    expected = 10 * math.log10(10 ** (second_db / 10) + 10 ** (third_db / 10))
    assert result.thd_db == pytest.approx(expected, abs=0.1)


def test_harmonics_above_nyquist_left_out():
    result = fit(record(count=100, tone=0.1, harmonics=((2, -60.0),), frequency=180e3), RATE, 180e3, harmonics=5)
    assert sorted(result.tones) == [1, 2]
    assert result.tones[2] == pytest.approx(1e-4, rel=1e-3)


# Garbled records

@pytest.mark.parametrize(
    "samples, frequency, message",
    [
        (record(count=23), F0, "at least 24"),
        (record(count=40), F0, "periods"),
        (np.where(np.arange(63) == 9, np.nan, record()), F0, "non-finite"),
        (np.full(63, 0.6), F0, "flat"),
        (record(), 0.0, "Nyquist"),
        (record(), 600e3, "Nyquist"),
        (np.sign(np.cos(0.23 * np.arange(63))), F0, "not steady tones"),
        (np.random.default_rng(5).normal(0.0, 1e-3, 63), F0, "not steady tones"),
    ],
    ids=["short", "few_periods", "nan", "flat", "zero_frequency", "above_nyquist", "square", "noise"],
)
def test_garbled_records_fail(samples, frequency, message):
    with pytest.raises(MeasurementError, match=message):
        fit(samples, RATE, frequency)


# Command line

def staircase(name, samples, first):
    """V1 stepped in phase 2 and held through phase 1, as differential outputs."""
    time, positive = [], []
    for index, value in enumerate(samples):
        cycle = (first + index) * 1e-6
        previous = samples[index - 1] if index else samples[0]
        time += [cycle + 0.5e-6, cycle + 0.52e-6, cycle + 0.98e-6, cycle + 1.5e-6 - 1e-12]
        positive += [previous, value, value, value]
    time, positive = np.array(time), np.array(positive)
    return write_wrdata(name, time, 0.6 + positive / 2, 0.6 - positive / 2)


def run_cli(*arguments):
    return run_module("usvar.measure.tones", *arguments)


def test_cli_supply_spur():
    path = staircase("generated_tones_spur.txt", record(count=70, first=29, tone=10e-6), 29)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 29e-6, "--stop", 91.6e-6,
                   "--offset", 0.9e-6, "--ripple-mvpp", 20)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["spur_mvpp"] == pytest.approx(0.02, rel=0.05)
    assert found["spur_fitted_mvpp"] == found["spur_mvpp"]
    assert found["rejection_db"] == pytest.approx(60.0, abs=0.5)
    assert found["mode_q"] == pytest.approx(10.0, rel=1e-3)


def test_cli_carrier():
    path = staircase("generated_tones_carrier.txt", record(count=110, first=28, mode=2e-3, tone=0.27,
                                                         harmonics=((2, -62.0), (3, -58.0))), 28)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 28e-6, "--stop", 129.6e-6,
                   "--offset", 0.9e-6, "--input-mvpp", 270)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["output_mvpp"] == pytest.approx(540.0, rel=1e-3)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert found["thd_db"] == pytest.approx(10 * math.log10(10 ** -6.2 + 10 ** -5.8), abs=0.1)


def test_cli_no_fundamental_in_a_spur_record():
    path = staircase("generated_tones_spur.txt", record(count=70, first=29, tone=10e-6), 29)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 29e-6, "--offset", 0.9e-6)
    assert done.returncode != 0
    assert "no fundamental" in done.stderr


@pytest.mark.parametrize(
    "name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "not_a_number.txt", "header_only.txt", "time_reversed.txt"]
)
def test_cli_bad_files_fail(cases, name):
    done = run_cli(cases / name, "--freq", F0, "--ripple-mvpp", 20)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")
    assert done.stdout == ""


def noisy(noise, seed=7):
    rng = np.random.default_rng(seed)
    return record(count=71, first=29, tone=1e-6) + noise * rng.standard_normal(71)


def test_a_spur_under_the_floor_is_held_against_the_floor():
    # 0.1 uV of misfit leaves the 1 uV tone with an error near 0.7 uV, too much for the
    # tone itself but small against a 5 uV floor
    samples = noisy(0.1e-6)
    with pytest.raises(MeasurementError, match="cannot be told"):
        fit(samples, RATE, F0, 3)
    result = fit(samples, RATE, F0, 3, floor=5e-6)
    assert 0.25 * 1e-6 < result.fundamental_error < 0.25 * 5e-6
    assert abs(result.fundamental - 1e-6) < 3 * result.fundamental_error


def test_a_floor_does_not_pass_a_tone_lost_in_the_mode():
    with pytest.raises(MeasurementError, match="cannot be told"):
        fit(noisy(1e-6), RATE, F0, 3, floor=5e-6)


# THD at the fit's floor

def carrier_with_misfit(misfit, harmonics, seed=11, count=42):
    rng = np.random.default_rng(seed)
    return record(count=count, first=28, mode=5e-3, tone=0.27, harmonics=harmonics) + misfit * rng.standard_normal(count)


def test_resolved_harmonics_read_as_fitted():
    result = fit(carrier_with_misfit(0.1e-6, ((2, -60.0), (3, -70.0))), RATE, F0, 5, minimum_periods=1.5)
    assert result.floor == pytest.approx(math.sqrt(2) * result.residual_rms)
    assert result.thd_db == pytest.approx(10 * math.log10(10**-6 + 10**-7), abs=0.05)
    assert result.thd_bound_db - result.thd_db < 0.1
    assert not result.thd_at_floor


@pytest.mark.parametrize("second_db, third_db", [(-100.0, -96.0), (-96.0, -100.0)])
def test_harmonics_in_the_misfit_read_as_a_bound(second_db, third_db):
    # 4 and 7 uV harmonics under 2 uV of misfit
    result = fit(carrier_with_misfit(2e-6, ((2, second_db), (3, third_db))), RATE, F0, 5, minimum_periods=1.5)
    true_db = 10 * math.log10(10 ** (second_db / 10) + 10 ** (third_db / 10))
    assert result.thd_at_floor
    assert result.thd_bound_db > true_db
    assert result.thd_bound_db > result.thd_db + 1.0
    assert result.thd_bound_db < true_db + 10.0
    assert {4, 5} <= set(result.unresolved())
    floor = result.floor
    counted = sum((result.tones[order] + floor) ** 2 for order in range(2, 6))
    assert result.thd_bound_db == pytest.approx(10 * math.log10(counted / result.fundamental**2))


def test_short_record_needs_its_periods():
    samples = record(count=42, first=28, mode=5e-3, tone=0.27)
    with pytest.raises(MeasurementError, match="at least 2 are needed"):
        fit(samples, RATE, F0, 5)
    with pytest.raises(MeasurementError, match="at least 1.6 are needed"):
        fit(samples, RATE, F0, 5, minimum_periods=1.6)
    assert fit(samples, RATE, F0, 5, minimum_periods=1.5).fundamental == pytest.approx(0.27, rel=1e-6)


def split_output(stdout):
    notes = [line for line in stdout.splitlines() if line.startswith("note:")]
    return figures("\n".join(line for line in stdout.splitlines() if not line.startswith("note:"))), notes


def test_cli_carrier_at_the_floor_prints_the_bound_and_a_note():
    samples = carrier_with_misfit(2e-6, ((2, -100.0), (3, -96.0)), count=60)
    path = staircase("generated_tones_floor.txt", samples, 28)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 28e-6, "--stop", 87.99e-6,
                   "--offset", 0.9e-6, "--label", "v2", "--min-periods", 1.5)
    assert done.returncode == 0, done.stderr
    found, notes = split_output(done.stdout)
    assert found["thd_v2_db"] > found["thd_v2_fitted_db"] + 1.0
    assert found["output_v2_mvpp"] == pytest.approx(540.0, rel=1e-3)
    assert "thd_db" not in found and "gain_v2_db" not in found
    assert len(notes) == 1
    assert notes[0].startswith(f"note: thd_v2_db = {found['thd_v2_db']:.4g} is a bound")


def test_cli_resolved_carrier_prints_no_note():
    samples = carrier_with_misfit(0.1e-6, ((2, -62.0), (3, -58.0)), count=60)
    path = staircase("generated_tones_resolved.txt", samples, 28)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 28e-6, "--stop", 87.99e-6,
                   "--offset", 0.9e-6, "--input-mvpp", 540, "--min-periods", 1.5)
    assert done.returncode == 0, done.stderr
    found, notes = split_output(done.stdout)
    assert notes == []
    assert found["thd_db"] == pytest.approx(10 * math.log10(10**-6.2 + 10**-5.8), abs=0.1)
    assert found["thd_db"] >= found["thd_fitted_db"]


@pytest.mark.parametrize("option, value", [("--label", "v-2"), ("--min-periods", "0")])
def test_cli_bad_options_fail(option, value):
    path = staircase("generated_tones_resolved.txt", carrier_with_misfit(0.1e-6, (), count=60), 28)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 28e-6, option, value)
    assert done.returncode != 0


# A spur that the fit cannot tell from the mode

TRUE_SPUR = 5.4e-6


def beside_the_mode(seed, noise=0.15e-6):
    """A 5.4 uV spur 20 Hz from a 5.9 mV mode, as at ss, 1.08 V, 85 C, with white misfit."""
    rng = np.random.default_rng(seed)
    samples = record(count=61, first=29, mode=5.9e-3, tone=TRUE_SPUR, natural=36.62e3)
    return samples + noise * rng.standard_normal(61)


@pytest.mark.parametrize("seed", [2, 3, 4, 5])
def test_an_unresolved_spur_is_bounded(seed):
    samples = beside_the_mode(seed)
    with pytest.raises(MeasurementError, match="cannot be told"):
        fit(samples, RATE, F0, 3)
    result = fit(samples, RATE, F0, 3, bound=True)
    assert not result.resolved
    assert result.fundamental_error > 0.25 * result.fundamental
    assert result.alternative_bound > 0
    assert result.fundamental_bound == max(result.fundamental + 3 * result.fundamental_error, result.alternative_bound)
    assert TRUE_SPUR < result.fundamental_bound < 5 * TRUE_SPUR


def test_the_bound_holds_over_draws_of_the_misfit():
    # the standard error must be the fit's own scatter, so that three of them bound the spur
    results = [fit(beside_the_mode(seed), RATE, F0, 3, bound=True) for seed in range(10, 22)]
    scatter = [(result.fundamental - TRUE_SPUR) / result.fundamental_error for result in results]
    assert all(result.fundamental + 3 * result.fundamental_error > TRUE_SPUR for result in results)
    assert 0.5 < np.std(scatter) < 2.0
    assert sum(not result.resolved for result in results) >= 6


def test_a_resolved_spur_is_not_bounded():
    result = fit(record(count=70, first=29, tone=10e-6), RATE, F0, 3, bound=True)
    assert result.resolved
    assert result.fundamental == pytest.approx(10e-6, rel=0.05)


def second_mode(samples, frequency, q, amplitude):
    radius, angle = pole_from_response(frequency, q, RATE)
    index = np.arange(len(samples))
    return samples + amplitude * radius**index * np.cos(angle * index)


@pytest.mark.parametrize(
    "samples, message",
    [
        (second_mode(beside_the_mode(3), 120e3, 10.0, 3e-6), "a second decaying mode takes"),
        (second_mode(beside_the_mode(3), 250e3, 10.0, 2e-6), "a second decaying mode takes"),
        (beside_the_mode(3) + 10e-6 * np.arange(61) / 61, "takes"),
        (beside_the_mode(3) + 10e-6 * np.exp(-np.arange(61) / 20), "takes"),
        (np.random.default_rng(5).normal(0.0, 1e-3, 61), "fit residual"),
        (beside_the_mode(3, noise=0.3e-3), "fit residual"),
    ],
    ids=["second_mode_120k", "second_mode_250k", "ramp", "settling", "noise", "mode_in_noise"],
)
def test_a_record_that_is_not_one_mode_still_fails(samples, message):
    with pytest.raises(MeasurementError, match="not steady tones with one decaying mode"):
        fit(samples, RATE, F0, 3, bound=True)
    with pytest.raises(MeasurementError, match=message):
        fit(samples, RATE, F0, 3, bound=True)


def test_cli_unresolved_spur_prints_the_bound_and_a_note():
    path = staircase("generated_tones_unresolved.txt", beside_the_mode(3), 29)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 29e-6, "--stop", 89.99e-6,
                   "--offset", 0.9e-6, "--harmonics", 3, "--ripple-mvpp", 20)
    assert done.returncode == 0, done.stderr
    found, notes = split_output(done.stdout)
    result = fit(beside_the_mode(3), RATE, F0, 3, bound=True)
    assert found["spur_mvpp"] == pytest.approx(2e3 * result.fundamental_bound, rel=1e-6)
    assert found["spur_mvpp"] >= found["spur_fitted_mvpp"] + 3 * 2e-3 * found["tone_error_uv"] - 1e-9
    assert 2e3 * TRUE_SPUR < found["spur_mvpp"] < 10e3 * TRUE_SPUR
    assert found["rejection_db"] == pytest.approx(20 * math.log10(20 / found["spur_mvpp"]), abs=1e-4)
    assert found["rejection_db"] < 20 * math.log10(20 / found["spur_fitted_mvpp"]) - 3.0
    assert len(notes) == 1
    assert notes[0].startswith(f"note: rejection_db = {found['rejection_db']:.4g} is a bound")


def test_cli_a_two_mode_spur_record_fails():
    path = staircase("generated_tones_two_modes.txt", second_mode(beside_the_mode(3), 120e3, 10.0, 3e-6), 29)
    done = run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 29e-6, "--stop", 89.6e-6,
                   "--offset", 0.9e-6, "--harmonics", 3, "--ripple-mvpp", 20)
    assert done.returncode != 0
    assert "not steady tones with one decaying mode" in done.stderr
    assert done.stdout == ""


# Carrier level where V1 is valid

def two_phase(name, valid, disturbed, first):
    """V1 valid in phase 2 (second half of each period) and held, with a disturbance, through phase 1."""
    time, positive = [], []
    for index, value in enumerate(valid):
        cycle = (first + index) * 1e-6
        held = disturbed[index - 1] if index else disturbed[0]
        time += [cycle + 0.02e-6, cycle + 0.48e-6, cycle + 0.52e-6, cycle + 0.98e-6]
        positive += [held, held, value, value]
    time, positive = np.array(time), np.array(positive)
    return write_wrdata(name, time, 0.6 + positive / 2, 0.6 - positive / 2)


def carrier_phases(level, settling=13e-6, valid_misfit=1.6e-6, seed=17, count=40):
    rng = np.random.default_rng(seed)
    samples = record(count=count, first=28, mode=4e-3, tone=level / 2, natural=36.59e3,
                     harmonics=((2, -90.0), (3, -80.0)))
    valid = samples + valid_misfit * rng.standard_normal(count)
    return valid, valid + settling * rng.standard_normal(count)


def run_level(path, *extra):
    return run_cli(path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 29e-6, "--stop", 66.99e-6,
                   "--offset", 0.49e-6, "--min-periods", 1.3, "--input-mvpp", 540, *extra)


@pytest.mark.parametrize("level", [0.54, 1.08])
def test_cli_level_where_v1_is_valid(level):
    path = two_phase("generated_tones_level.txt", *carrier_phases(level), 28)
    held = figures(split_output_text(run_level(path)))
    valid = figures(split_output_text(run_level(path, "--level-offset", 0.99e-6)))
    for found in (held, valid):
        assert found["output_mvpp"] == pytest.approx(found["output_fitted_mvpp"] - 3 * found["output_error_mvpp"])
    assert valid["output_mvpp"] < 1e3 * level < valid["output_fitted_mvpp"] + 3 * valid["output_error_mvpp"]
    assert valid["output_fitted_mvpp"] == pytest.approx(1e3 * level, abs=3 * valid["output_error_mvpp"])
    assert valid["output_error_mvpp"] < held["output_error_mvpp"]
    assert valid["output_mvpp"] == pytest.approx(1e3 * level, rel=0.01)
    assert valid["gain_db"] == pytest.approx(20 * math.log10(1e3 * level / 540), abs=0.05)
    assert valid["thd_fitted_db"] == held["thd_fitted_db"]


def split_output_text(done):
    assert done.returncode == 0, done.stderr
    return "\n".join(line for line in done.stdout.splitlines() if not line.startswith("note:"))


def test_cli_level_at_an_instant_where_v1_is_not_valid_fails():
    valid, disturbed = carrier_phases(0.54)
    path = two_phase("generated_tones_level_wrong.txt", 0.5 * valid, disturbed, 28)
    done = run_level(path, "--level-offset", 0.99e-6)
    assert done.returncode != 0
    assert "differ by more than" in done.stderr


@pytest.mark.parametrize("extra", [("--level-offset", "1e-6"), ("--level-offset", "-1e-7"),
                                   ("--level-offset", "0.99e-6", "--ripple-mvpp", "20")])
def test_cli_bad_level_offsets_fail(extra):
    path = two_phase("generated_tones_level.txt", *carrier_phases(0.54), 28)
    done = run_level(path, *extra)
    assert done.returncode != 0
    assert "--level-offset" in done.stderr


def wandering(size, seed=8):
    """A smooth misfit like the solver's at reltol=1e-3, scaled to size rms."""
    rng = np.random.default_rng(seed)
    walk = np.convolve(rng.standard_normal(80), np.hanning(15), mode="same")[10:71]
    walk -= walk.mean()
    return size * walk / np.sqrt(np.mean(walk**2))


def test_the_solvers_wander_is_bounded_and_a_large_one_refused():
    samples = beside_the_mode(5, noise=0.02e-6) + wandering(0.15e-6, seed=11)
    result = fit(samples, RATE, F0, 3, floor=5e-6, bound=True)
    assert not result.resolved
    assert TRUE_SPUR < result.fundamental_bound < 6 * TRUE_SPUR
    with pytest.raises(MeasurementError, match="not steady tones with one decaying mode"):
        fit(beside_the_mode(5, noise=0.02e-6) + wandering(1.5e-6, seed=11), RATE, F0, 3, floor=5e-6, bound=True)


# Settling term

def settling_record(amplitude, radius=0.845, tone=TRUE_SPUR * 3, count=61):
    """A spur beside the kicked mode with a common-mode settling that starts with the record, as after the supply's kick."""
    samples = record(count=count, first=29, mode=4.7e-3, tone=tone, natural=36.608e3)
    return samples + amplitude * radius ** np.arange(count)


@pytest.mark.parametrize("amplitude", [1.5e-6, -1.5e-6])
def test_a_settling_term_biases_the_one_mode_fit_and_is_fitted_apart(amplitude):
    samples = settling_record(amplitude)
    alone = fit(samples, RATE, F0, 3, floor=5e-6, bound=True)
    assert abs(alone.fundamental - 3 * TRUE_SPUR) > 0.1 * 3 * TRUE_SPUR
    result = fit(samples, RATE, F0, 3, floor=5e-6, bound=True, settling=True)
    assert result.fundamental == pytest.approx(3 * TRUE_SPUR, rel=0.02)
    assert result.settling_amplitude == pytest.approx(amplitude, rel=0.05)
    assert result.settling_radius == pytest.approx(0.845, abs=0.005)
    assert result.residual_rms < 0.01 * alone.residual_rms


def test_a_settling_fit_of_a_record_without_settling_keeps_the_tone():
    samples = record(count=61, first=29, mode=4.7e-3, tone=10e-6, natural=36.608e3)
    alone = fit(samples, RATE, F0, 3)
    result = fit(samples, RATE, F0, 3, settling=True)
    assert result.fundamental == pytest.approx(alone.fundamental, rel=1e-3)
    assert abs(result.settling_amplitude) < 1e-3 * 10e-6


def test_a_settling_term_must_decay_within_the_record():
    # a slow exponential is a drift, which the settling term may not take
    samples = settling_record(0.0) + 20e-6 * 0.995 ** np.arange(61)
    result = fit(samples, RATE, F0, 3, floor=5e-6, bound=True, settling=True)
    assert result.settling_radius <= 0.05 ** (1 / 61) + 1e-12


@pytest.mark.parametrize(
    "samples, message",
    [(settling_record(0.6e-6, count=13), "at least 24"),
     (np.where(np.arange(61) == 30, np.nan, settling_record(0.6e-6)), "non-finite"),
     (np.random.default_rng(5).normal(0.0, 1e-3, 61), "not steady tones")],
    ids=["short", "nan", "noise"],
)
def test_garbled_records_fail_with_settling(samples, message):
    with pytest.raises(MeasurementError, match=message):
        fit(samples, RATE, F0, 3, bound=True, settling=True)


def test_cli_settling_prints_its_term():
    path = staircase("generated_tones_settling.txt", settling_record(0.6e-6, count=70), 29)
    arguments = (path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 29e-6, "--stop", 91.6e-6,
                 "--offset", 0.9e-6, "--harmonics", 3, "--ripple-mvpp", 20, "--floor-mvpp", 0.01)
    done = run_cli(*arguments, "--settling")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["spur_mvpp"] == pytest.approx(2e3 * 3 * TRUE_SPUR, rel=0.02)
    assert found["settling_uv"] == pytest.approx(0.6, rel=0.05)
    assert found["settling_us"] == pytest.approx(-1 / math.log(0.845), rel=0.05)
    plain = figures(run_cli(*arguments).stdout)
    assert "settling_uv" not in plain
