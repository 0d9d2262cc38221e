import math

import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from test_tones import record, staircase
from usvar.measure.live import (DeadFilter, check_currents, check_mode, check_phase, check_residual, fit_ring,
                                ideal_ring, kick, kick_ring)
from usvar.design.poles import pole_from_response
from usvar.measure.records import MeasurementError

F0 = 36.6e3
Q = 10.0


def continuous_response(peak, instants):
    """Continuous bandpass of unity peak gain after half a period of f0 from time zero."""
    omega = 2 * math.pi * F0
    alpha = omega / (2 * Q)
    damped = math.sqrt(omega**2 - alpha**2)
    step = 1e-9
    source = np.arange(0, 0.5 / F0, step)
    drive = peak * np.sin(omega * source)

    def response(instant):
        lag = instant - source
        impulse = (omega / Q) * np.exp(-alpha * lag) * (np.cos(damped * lag) - alpha / damped * np.sin(damped * lag))
        return float(np.sum(drive * impulse) * step)

    return np.array([response(instant) for instant in instants]), alpha, damped


def continuous_ring(peak, start, offset=0.49e-6):
    """Envelope of the continuous bandpass at start + offset."""
    first = start + offset
    quarter = 0.25 / F0
    (at_first, later), alpha, _ = continuous_response(peak, [first, first + quarter])
    return math.hypot(at_first, later / math.exp(-alpha * quarter))


def continuous_phase(peak, start, offset=0.49e-6):
    """Phase of the continuous bandpass's ring at start + offset, as A cos(phase) there."""
    first = start + offset
    lags = np.linspace(0, 20e-6, 80)
    values, alpha, damped = continuous_response(peak, first + lags)
    envelope = np.exp(-alpha * lags)
    basis = np.column_stack([envelope * np.cos(damped * lags), envelope * np.sin(damped * lags)])
    (cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.atan2(-sine, cosine)


# Known answers

@pytest.mark.parametrize("start", [14e-6, 29e-6])
def test_ring_of_the_sampled_loop_matches_the_continuous_filter(start):
    assert kick_ring(0.08, start) == pytest.approx(continuous_ring(0.08, start), rel=0.03)


def test_ring_scales_with_the_kick_and_decays_with_the_pole():
    radius, _ = pole_from_response(F0, Q, 1e6)
    assert kick_ring(0.16, 29e-6) == pytest.approx(2 * kick_ring(0.08, 29e-6), rel=1e-9)
    assert kick_ring(0.08, 39e-6) == pytest.approx(kick_ring(0.08, 29e-6) * radius**10, rel=1e-6)


@pytest.mark.parametrize("start", [14e-6, 29e-6])
def test_ring_phase_of_the_sampled_loop_leads_the_continuous_filter_by_half_a_clock_period(start):
    # the sampled integrators answer half a clock period ahead of the continuous filter
    lead = 2 * math.pi * F0 * 0.5e-6
    _, phase = ideal_ring(0.08, start)
    assert math.degrees(math.remainder(phase - continuous_phase(0.08, start) - lead, 2 * math.pi)) == pytest.approx(
        0, abs=0.5)


def test_a_later_kick_rings_the_same_from_a_later_fit():
    early = ideal_ring(0.04, 14e-6)
    assert ideal_ring(0.04, 39e-6, kick_start=25e-6) == pytest.approx(early, rel=1e-9)
    assert kick_ring(0.04, 39e-6, kick_start=25e-6) == pytest.approx(early[0], rel=1e-9)
    assert ideal_ring(0.04, 39e-6, kick_start=24e-6) != pytest.approx(early, rel=1e-3)


def test_a_read_one_period_late_is_the_ring_one_period_earlier():
    assert ideal_ring(0.04, 40e-6, kick_start=25e-6, lag=1) == pytest.approx(
        ideal_ring(0.04, 39e-6, kick_start=25e-6), rel=1e-9)


def test_the_kick_is_half_a_period_from_its_start():
    instants = np.array([24.9e-6, 25e-6, 25e-6 + 0.25 / F0, 25e-6 + 0.5 / F0 - 1e-9, 25e-6 + 0.5 / F0, 40e-6])
    assert kick(instants, 0.04, F0, 25e-6) == pytest.approx([0, 0, 0.04, 0, 0, 0], abs=1e-5)
    assert kick(instants[2:3], 0.04, F0, 0.0)[0] == 0.0


@pytest.mark.parametrize("start, kick_start", [(10e-6, 0.0), (38e-6, 25e-6)])
def test_a_fit_that_starts_inside_the_kick_fails(start, kick_start):
    with pytest.raises(MeasurementError, match="inside the kick"):
        kick_ring(0.08, start, kick_start=kick_start)


LIVE = {"mode_mv": 9.7, "mode_f0_khz": 36.59, "mode_q": 10.01}


def test_the_kick_ring_passes():
    check_mode(LIVE, 9.72, 0.25, (36.3438, 36.8562), (9.2, 10.8))


@pytest.mark.parametrize("name, value", [("mode_mv", 7.0), ("mode_mv", 12.5), ("mode_mv", 0.004),
                                         ("mode_f0_khz", 36.1), ("mode_f0_khz", 37.0),
                                         ("mode_q", 4.0), ("mode_q", 11.5)])
def test_a_dead_or_wrong_mode_fails(name, value):
    with pytest.raises(MeasurementError, match="not alive"):
        check_mode({**LIVE, name: value}, 9.72, 0.25, (36.3438, 36.8562), (9.2, 10.8))


def test_a_dead_mode_is_a_dead_filter():
    with pytest.raises(DeadFilter):
        check_mode({**LIVE, "mode_q": 0.5}, 9.72, 0.25, (36.3438, 36.8562), (9.2, 10.8))


@pytest.mark.parametrize("found, expected, apart", [(1.0, 0.9, 5.73), (0.9, 1.0, -5.73), (3.1, -3.1, -4.77),
                                                    (-3.1, 3.1, 4.77)])
def test_a_ring_phase_within_its_tolerance_passes(found, expected, apart):
    assert check_phase(found, expected, 30.0) == pytest.approx(apart, abs=0.02)


@pytest.mark.parametrize("found, expected", [(1.0, 1.0 + math.pi), (1.0 + math.pi, 1.0), (1.0, 0.4), (0.4, 1.0)])
def test_a_ring_phase_off_or_of_the_other_sign_fails(found, expected):
    with pytest.raises(DeadFilter, match="deg from the ideal loop"):
        check_phase(found, expected, 30.0)


def test_a_mode_figure_missing_fails():
    with pytest.raises(MeasurementError, match="no mode_q"):
        check_mode({"mode_mv": 9.7, "mode_f0_khz": 36.59}, 9.72, 0.25, (36.3438, 36.8562), (9.2, 10.8))


def test_currents_at_and_under_the_floor():
    assert check_currents({"ota1": 149e-6, "ota2": 146e-6}, ["ota1", "ota2"], 100e-6) == pytest.approx(
        {"ota1_ua": 149.0, "ota2_ua": 146.0})
    for measured in ({"ota1": 149e-6, "ota2": 2e-6}, {"ota1": 2e-6, "ota2": 149e-6}):
        with pytest.raises(MeasurementError, match="dead or open"):
            check_currents(measured, ["ota1", "ota2"], 100e-6)
    with pytest.raises(MeasurementError, match="no supply current of ota2"):
        check_currents({"ota1": 149e-6}, ["ota1", "ota2"], 100e-6)


# The free ring's fit

def free_ring(count=21, f0=36.5e3, q=9.7, amplitude=5e-3, phase=1.3, offset=20e-6, noise=0.0):
    radius, angle = pole_from_response(f0, q, 1e6)
    index = np.arange(count)
    samples = offset + amplitude * radius**index * np.cos(angle * index + phase)
    return samples + noise * np.random.default_rng(7).standard_normal(count)


def test_a_ring_shorter_than_a_period_gives_its_pole_amplitude_and_phase():
    ring = fit_ring(free_ring())
    assert ring.f0 == pytest.approx(36.5e3, rel=1e-6)
    assert ring.q == pytest.approx(9.7, rel=1e-6)
    assert ring.amplitude == pytest.approx(5e-3, rel=1e-6)
    assert ring.phase == pytest.approx(1.3, abs=1e-6)
    assert ring.offset == pytest.approx(20e-6, rel=1e-4)


def test_a_noisy_ring_still_gives_its_q():
    ring = fit_ring(free_ring(noise=10e-6))
    assert ring.q == pytest.approx(9.7, rel=0.03)
    assert ring.f0 == pytest.approx(36.5e3, rel=1e-3)


@pytest.mark.parametrize("samples, words", [
    (np.zeros(21), "no ring"),
    (3e-3 * 1.02 ** np.arange(21) * np.cos(0.23 * np.arange(21)), "no decaying ring"),
], ids=["flat", "growing"])
def test_a_record_without_a_ring_is_a_dead_filter(samples, words):
    with pytest.raises(DeadFilter, match=words):
        fit_ring(samples)


def test_noise_is_not_a_damped_sine():
    noise = np.random.default_rng(5).normal(0.0, 1e-3, 21)
    with pytest.raises(DeadFilter, match="not a damped sine"):
        check_residual(fit_ring(noise))
    check_residual(fit_ring(free_ring(noise=10e-6)))


@pytest.mark.parametrize("radius", [0.8, 0.95])
def test_a_passive_decay_is_no_ring(radius):
    with pytest.raises(DeadFilter, match="without ringing"):
        fit_ring(20e-6 + 3e-3 * radius ** np.arange(21))


def test_a_heavily_damped_ring_still_fits():
    ring = fit_ring(free_ring(f0=15e3, q=1.5))
    assert ring.f0 == pytest.approx(15e3, rel=1e-6) and ring.q == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("samples", [free_ring(count=15), np.where(np.arange(21) == 4, np.nan, free_ring())],
                         ids=["short", "nan"])
def test_a_ring_record_that_cannot_be_fitted_is_an_error_of_the_bench(samples):
    with pytest.raises(MeasurementError) as raised:
        fit_ring(samples)
    assert not isinstance(raised.value, DeadFilter)


# Command lines

def test_cli_currents(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("ota1 1.49e-4\nota2 1.47e-4\n")
    done = run_module("usvar.measure.live", path, "--blocks", "ota1", "ota2", "--floor-ua", 100)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"ota1_ua": 149.0, "ota2_ua": 147.0})
    path.write_text("ota1 1.49e-4\nota2 3e-9\n")
    done = run_module("usvar.measure.live", path, "--blocks", "ota1", "ota2", "--floor-ua", 100)
    assert done.returncode != 0 and "ota2 drew" in done.stderr


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "currents_nan.txt"])
def test_cli_bad_current_files_fail(cases, name):
    done = run_module("usvar.measure.live", cases / name, "--blocks", "ota1", "--floor-ua", 100)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")


def kicked_spur(name, mode_mv):
    return staircase(name, record(count=70, first=29, mode=1e-3 * mode_mv, tone=10e-6), 29)


def run_kicked(path):
    return run_module("usvar.measure.tones", path, "--freq", F0, "--column", 1, "--minus", 3, "--start", 29e-6,
                      "--stop", 98.6e-6, "--offset", 0.9e-6, "--ripple-mvpp", 20, "--kick-mv", 80)


def test_cli_spur_with_its_kick_ringing():
    expected = 1e3 * kick_ring(0.08, 29e-6, offset=0.9e-6, lag=1)
    done = run_kicked(kicked_spur("generated_live_kicked.txt", expected))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["spur_mvpp"] == pytest.approx(0.02, rel=0.05)
    assert found["kick_ring_mv"] == pytest.approx(expected, rel=1e-6)
    assert found["mode_mv"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_cli_spur_without_the_kick_ring_fails(scale):
    expected = 1e3 * kick_ring(0.08, 29e-6, offset=0.9e-6, lag=1)
    done = run_kicked(kicked_spur("generated_live_wrong.txt", scale * expected))
    assert done.returncode != 0
    assert "not alive" in done.stderr


def test_cli_dead_filter_fails():
    # a dead filter: the ripple leaks through as a tone, with no mode and a little misfit
    time = np.arange(29, 99) * 1e-6
    rng = np.random.default_rng(3)
    samples = 10e-6 * np.cos(2 * math.pi * F0 * time) + 1e-7 * rng.standard_normal(time.size)
    done = run_kicked(staircase("generated_live_dead.txt", samples, 29))
    assert done.returncode != 0
    assert "error" in done.stderr


def unresolved_kicked_spur(name, scale):
    # the kick's ring 20 Hz from the ripple, so that the spur is only bounded
    expected = kick_ring(0.08, 29e-6, offset=0.9e-6, lag=1)
    rng = np.random.default_rng(3)
    samples = record(count=70, first=29, mode=scale * expected, tone=5.4e-6, natural=36.62e3)
    return staircase(name, samples + 0.3e-6 * rng.standard_normal(70), 29), 1e3 * expected


def test_cli_a_bounded_spur_still_holds_the_kick_ring():
    path, expected = unresolved_kicked_spur("generated_live_bounded.txt", 1.0)
    done = run_kicked(path)
    assert done.returncode == 0, done.stderr
    notes = [line for line in done.stdout.splitlines() if line.startswith("note:")]
    found = figures("\n".join(line for line in done.stdout.splitlines() if not line.startswith("note:")))
    assert len(notes) == 1 and "is a bound" in notes[0]
    assert found["spur_mvpp"] > found["spur_fitted_mvpp"]
    assert found["mode_mv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_cli_a_bounded_spur_without_the_kick_ring_fails(scale):
    path, _ = unresolved_kicked_spur("generated_live_bounded_wrong.txt", scale)
    done = run_kicked(path)
    assert done.returncode != 0
    assert "not alive" in done.stderr
