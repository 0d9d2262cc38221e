import math

import numpy as np
import pytest

from usvar.design.poles import pole_from_response
from usvar.measure import live, ripple
from conftest import run_module
from usvar.measure.records import MeasurementError, post_figures

CLOCK = 1e6
VDD = 1.2


def held_record(frequency, tone, phase, count, mode=2e-3, natural=36.61e3, noise=0.01e-6, first=29, q=10.0,
                harmonics=()):
    """V1 samples from index first on: offset, a decaying mode and a tone at the read frequency.

    phase is the tone's phase over the ripple's own samples at the read frequency, with the ripple
    at phase 0.3 rad at t = 0.
    """
    found = ripple.image(frequency)
    radius, angle = pole_from_response(natural, q, CLOCK)
    index = np.arange(count)
    instants = (first + index) / CLOCK + ripple.SAMPLE_OFFSET
    reference = found.sampled_phase(2 * math.pi * frequency * instants[0] + 0.3)
    omega = 2 * math.pi * found.read / CLOCK
    generator = np.random.default_rng(7)
    extra = sum(size * np.cos(order * omega * index + shift) for order, size, shift in harmonics)
    return (0.4e-3 + mode * radius**index * np.cos(angle * index + 0.9) + tone * np.cos(omega * index + reference + phase)
            + extra + noise * generator.standard_normal(count))


def write_run(folder, frequency, tone, phase, supply_peak=0.01, supply_frequency=None, short=0.0, **mode):
    """v1.txt held through each clock period and vdd.txt with its ripple and a clock-rate pulse, as a psr run writes them."""
    span = ripple.window(ripple.image(frequency))
    first = round(span.start * CLOCK)
    count = math.ceil(span.record * CLOCK) + 1
    samples = np.concatenate([np.zeros(first), held_record(frequency, tone, phase, count - first, first=first, **mode)])
    time = np.arange(0, span.record - short, 5e-9)
    period = np.clip(np.floor((time - ripple.SAMPLE_OFFSET) * CLOCK + 0.5).astype(int), 0, count - 1)
    np.savetxt(folder / "v1.txt", np.column_stack([time, samples[period]]), fmt="%.12e")
    supply = (VDD + supply_peak * np.cos(2 * math.pi * (supply_frequency or frequency) * time + 0.3)
              + 0.8e-3 * np.cos(2 * math.pi * CLOCK * time - 1.1) + 0.3e-3 * np.cos(4 * math.pi * CLOCK * time))
    np.savetxt(folder / "vdd.txt", np.column_stack([time, supply]), fmt="%.12e")
    return folder / "v1.txt", folder / "vdd.txt"


# Where the clock folds a ripple

@pytest.mark.parametrize("frequency, read, folded, conjugate", [
    (10e3, 10e3, False, False), (36.6e3, 36.6e3, False, False), (250e3, 250e3, False, False),
    (963.4e3, 36.6e3, True, True), (1036.6e3, 36.6e3, True, False), (1.99e6, 10e3, True, True)])
def test_image(frequency, read, folded, conjugate):
    found = ripple.image(frequency)
    assert found.read == pytest.approx(read, rel=1e-9)
    assert (found.folded, found.conjugate) == (folded, conjugate)


@pytest.mark.parametrize("frequency", [1e6, 2e6, 500e3, 1.5e6, 0.0, -10e3, math.nan])
def test_image_refuses_dc_nyquist_and_nonsense(frequency):
    with pytest.raises(MeasurementError):
        ripple.image(frequency)


def test_sampled_ripple_matches_the_image():
    for frequency in (963.4e3, 1036.6e3, 100e3):
        found = ripple.image(frequency)
        index = np.arange(50)
        samples = np.cos(2 * math.pi * frequency * index / CLOCK + 0.7)
        image = np.cos(2 * math.pi * found.read * index / CLOCK + found.sampled_phase(0.7))
        assert samples == pytest.approx(image, abs=1e-9)


def test_window_is_the_bench_at_f0_and_longer_below():
    span = ripple.window(ripple.image(36.6e3))
    assert span.samples == 61
    assert span.stop == pytest.approx(89.6e-6, abs=1e-12)
    assert span.record == pytest.approx(90e-6, abs=1e-12)
    span = ripple.window(ripple.image(10e3))
    assert span.samples * 10e3 / CLOCK >= ripple.LEAST_PERIODS
    assert ripple.window(ripple.image(963.4e3)).samples == 61


# Known answers

@pytest.mark.parametrize("frequency", [10e3, 36.6e3, 100e3, 250e3, 963.4e3, 1036.6e3])
def test_spur_and_phase_of_a_known_tone(frequency):
    found = ripple.image(frequency)
    count = ripple.window(found).samples
    tone, phase = 15e-6, 1.2
    samples = held_record(frequency, tone, phase, count)
    instant = 29 / CLOCK + ripple.SAMPLE_OFFSET
    result = ripple.spur(samples, found, 20.0, 2 * math.pi * frequency * instant + 0.3)
    assert result.resolved
    assert result.mvpp == pytest.approx(2e3 * tone, rel=0.01)
    assert result.rejection_db == pytest.approx(20 * math.log10(20 / (2e3 * tone)), abs=0.09)
    assert result.phase == pytest.approx(phase, abs=0.03)

    # the tone turned over reads half a turn away, and twice the tone twice the spur
    turned = ripple.spur(held_record(frequency, tone, phase + math.pi, count), found, 20.0,
                         2 * math.pi * frequency * instant + 0.3)
    assert abs(math.remainder(turned.phase - phase - math.pi, 2 * math.pi)) < 0.03
    doubled = ripple.spur(held_record(frequency, 2 * tone, phase, count), found, 20.0,
                          2 * math.pi * frequency * instant + 0.3)
    assert doubled.mvpp == pytest.approx(2 * result.mvpp, rel=0.01)


def test_harmonics_near_f0_of_a_low_ripple():
    found = ripple.image(10e3)
    samples = held_record(10e3, 0.5e-6, 0.4, ripple.window(found).samples,
                          harmonics=[(2, 0.15e-6, 1.0), (3, 0.2e-6, -2.0), (4, 0.2e-6, 0.5), (5, 0.04e-6, 0.0)])
    result = ripple.spur(samples, found, 20.0, 0.0)
    assert result.mvpp == pytest.approx(1e-3, rel=0.01)
    assert sorted(result.band_harmonics()) == [3, 4]
    assert result.band_harmonics()[4] == pytest.approx(0.4e-3, rel=0.02)
    assert ripple.spur(held_record(36.6e3, 15e-6, 0.4, 61), ripple.image(36.6e3), 20.0, 0.0).band_harmonics() == {}


@pytest.mark.parametrize("frequency", [10e3, 963.4e3, 1036.6e3])
def test_measure_reads_a_run(tmp_path, frequency):
    v1, vdd = write_run(tmp_path, frequency, 15e-6, -2.0)
    result, span, supply = ripple.measure(v1, vdd, frequency, 20.0)
    assert supply.peak == pytest.approx(0.01, rel=1e-3)
    assert result.mvpp == pytest.approx(0.03, rel=0.01)
    assert result.phase == pytest.approx(-2.0, abs=0.03)
    assert result.image.read == pytest.approx(ripple.image(frequency).read)


def test_figures_of_a_live_run(tmp_path):
    write_run(tmp_path, 100e3, 15e-6, 0.5, mode=4.9e-3, natural=36.608e3)
    found = ripple.figures(tmp_path, 100e3, 20.0, 40.0, 0.5)
    assert found["spur_mvpp"] == pytest.approx(0.03, rel=0.01)
    assert found["rejection_db"] == pytest.approx(56.48, abs=0.09)
    assert found["spur_resolved"] == 1
    assert found["read_khz"] == pytest.approx(100.0)
    assert found["kick_ring_mv"] == pytest.approx(4.91, abs=0.02)


def test_the_post_prints_what_a_record_reads(tmp_path, monkeypatch):
    write_run(tmp_path, 250e3, 15e-6, 0.5, mode=4.9e-3, natural=36.608e3)
    (tmp_path / "levels.txt").write_text("vdd 1.19982\nvcmo 0.59997\nvcmi 0.3\n")
    (tmp_path / "cpu.txt").write_text("user_s 101.5\nsystem_s 0.5\n")
    time = np.arange(0, 90e-6, 10e-9)
    kick = live.kick(time, 0.04)
    np.savetxt(tmp_path / "vin.txt", np.column_stack([time, kick]), fmt="%.12e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    done = run_module("usvar.measure.ripple", "--freq", "250000")
    assert done.returncode == 0, done.stderr
    (tmp_path / "post.log").write_text(done.stdout)
    found = post_figures(tmp_path / "post.log")
    assert found["spur_mvpp"] == pytest.approx(0.03, rel=0.01)
    assert found["tone_error_mvpp"] > 0 and found["spur_resolved"] == 1 and found["cpu_s"] == pytest.approx(102.0)
    assert found["supply_mvpp"] == pytest.approx(20.0, rel=1e-3)


# Refused records

@pytest.mark.parametrize("mode", [dict(mode=4.9e-3, natural=15e3, q=1.4), dict(mode=1.5e-3, natural=36.608e3)],
                         ids=["dead_pole", "weak_ring"])
def test_a_dead_filter_is_refused(tmp_path, mode):
    write_run(tmp_path, 100e3, 15e-6, 0.5, **mode)
    with pytest.raises(live.DeadFilter):
        ripple.figures(tmp_path, 100e3, 20.0, 40.0, 0.5)


def test_a_supply_at_another_frequency_or_level_is_refused(tmp_path):
    v1, vdd = write_run(tmp_path, 963.4e3, 15e-6, 0.0, supply_frequency=36.6e3)
    with pytest.raises(MeasurementError, match="963400 Hz"):
        ripple.measure(v1, vdd, 963.4e3, 20.0)
    v1, vdd = write_run(tmp_path, 100e3, 15e-6, 0.0, supply_peak=0.02)
    with pytest.raises(MeasurementError, match="mVpp"):
        ripple.measure(v1, vdd, 100e3, 20.0)


def test_a_short_record_is_refused(tmp_path):
    v1, vdd = write_run(tmp_path, 10e3, 15e-6, 0.0, short=30e-6)
    with pytest.raises(MeasurementError):
        ripple.measure(v1, vdd, 10e3, 20.0)


def test_a_garbled_record_is_refused(tmp_path):
    v1, vdd = write_run(tmp_path, 36.6e3, 15e-6, 0.0)
    lines = v1.read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    v1.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        ripple.measure(v1, vdd, 36.6e3, 20.0)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        ripple.measure(tmp_path / "empty.txt", vdd, 36.6e3, 20.0)
    with pytest.raises(MeasurementError):
        ripple.measure(tmp_path / "missing.txt", vdd, 36.6e3, 20.0)


def test_a_flat_record_is_refused():
    found = ripple.image(100e3)
    with pytest.raises(MeasurementError):
        ripple.spur(np.full(61, 0.4e-3), found, 20.0, 0.0)
    with pytest.raises(MeasurementError):
        ripple.spur(np.full(61, math.nan), found, 20.0, 0.0)


# The worst of several

@pytest.mark.parametrize("order", [1, -1])
def test_least_in_both_orders(order):
    rejections = dict(list({"10kHz": 71.0, "36.6kHz": 55.4, "250kHz": 58.0}.items())[::order])
    assert ripple.least(rejections) == ("36.6kHz", 55.4)
    with pytest.raises(MeasurementError):
        ripple.least({})
