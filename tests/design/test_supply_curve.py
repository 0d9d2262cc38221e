import cmath
import math
from dataclasses import replace

import numpy as np
import pytest

from test_model import RADIUS, ANGLE, parameters_for
from usvar.design import noise, supply_curve
from usvar.design.synthesis import synthesize
from usvar.measure.records import MeasurementError

F0 = 36.6e3


@pytest.fixture
def ideal():
    ratios = synthesize(RADIUS, ANGLE)
    return ratios, parameters_for(ratios)


def split_of(*paths):
    return supply_curve.Split("typical", 1, 20.0, [supply_curve.SupplyPath(name, integrator, phasor, 0.1e-6)
                                                   for name, integrator, phasor in paths])


# Known answers

def test_transfers_follow_the_ideal_charge_equations(ideal):
    ratios, parameters = ideal
    frequency = np.array([100.0, 1e3, 10e3, F0, 100e3])
    found = supply_curve.transfers(parameters, frequency)
    expected = noise.transfers({"a": ratios.a, "c": ratios.c, "d": ratios.d}, frequency)
    late = np.exp(1j * math.pi * frequency / 1e6)
    for integrator, entry, shift in ((1, "e1", late), (2, "e2", 1.0)):
        ratio = found[integrator] / expected[entry]
        assert ratio == pytest.approx(np.full(len(frequency), ratio[0]) * shift / shift[0] if integrator == 1
                                      else np.full(len(frequency), ratio[0]), rel=1e-9)


def test_the_paths_come_back_at_f0_and_each_falls_as_its_integrator(ideal):
    _, parameters = ideal
    split = split_of(("first", 1, 10e-6), ("second", 2, 10e-6))
    at_f0 = supply_curve.path_spurs(parameters, split, F0)
    assert at_f0["first"][0] == pytest.approx(10e-6, rel=1e-9)
    assert at_f0["second"][0] == pytest.approx(10e-6, rel=1e-9)

    # integrator 1 is the bandpass output, integrator 2's charge reaches V1 as a lowpass does
    low = supply_curve.path_spurs(parameters, split, 100.0)
    q = 10.0
    assert abs(low["first"][0]) == pytest.approx(10e-6 * 100.0 / (F0 * q), rel=0.01)
    assert abs(low["second"][0]) == pytest.approx(10e-6 / q, rel=0.01)


def test_double_a_path_and_its_spur_doubles(ideal):
    _, parameters = ideal
    one = supply_curve.spur(parameters, split_of(("vcmo", 2, 4e-6)), [1e3, 10e3])
    two = supply_curve.spur(parameters, split_of(("vcmo", 2, 8e-6)), [1e3, 10e3])
    assert two == pytest.approx(2 * one, rel=1e-12)


def test_a_turned_path_cancels_where_it_added(ideal):
    _, parameters = ideal
    adding = split_of(("a", 2, 4e-6), ("b", 2, 3e-6))
    turned = split_of(("a", 2, 4e-6), ("b", 2, -3e-6))
    assert abs(supply_curve.spur(parameters, adding, F0)[0]) == pytest.approx(7e-6, rel=1e-9)
    assert abs(supply_curve.spur(parameters, turned, F0)[0]) == pytest.approx(1e-6, rel=1e-9)
    assert abs(supply_curve.spur(parameters, turned, 1e3)[0]) == pytest.approx(
        abs(supply_curve.spur(parameters, adding, 1e3)[0]) / 7, rel=1e-9)


def test_finite_gain_keeps_the_shape(ideal):
    ratios, _ = ideal
    lossy = parameters_for(synthesize(RADIUS, ANGLE, 10 ** (82.9 / 20)), gain=10 ** (82.9 / 20), tau=30e-9)
    split = split_of(("a", 1, 5e-6), ("b", 2, 3e-6))
    ideal_spur = supply_curve.spur(parameters_for(ratios), split, supply_curve.FREQUENCIES)
    lossy_spur = supply_curve.spur(lossy, split, supply_curve.FREQUENCIES)
    assert np.abs(lossy_spur) == pytest.approx(np.abs(ideal_spur), rel=0.02)


# Agreement with the transistors

def test_agreement_holds_within_its_bound_and_not_at_twice(ideal):
    _, parameters = ideal
    split = split_of(("first", 1, 8e-6 * cmath.exp(2j)), ("second", 2, 6e-6 * cmath.exp(2.3j)))
    modelled = supply_curve.spur(parameters, split, 10e3)[0]
    assert supply_curve.agreement(parameters, split, 10e3, modelled, 0.003e-6).holds
    assert supply_curve.agreement(parameters, split, 10e3, 1.1 * modelled, 0.003e-6).holds
    assert not supply_curve.agreement(parameters, split, 10e3, 2 * modelled, 0.003e-6).holds
    assert not supply_curve.agreement(parameters, split, 10e3, modelled / 2, 0.003e-6).holds

    # what the paths leave at f0 widens the bound
    whole = sum(entry.phasor for entry in split.paths)
    plain = supply_curve.tolerance(parameters, split, 10e3, whole)
    assert supply_curve.tolerance(parameters, split, 10e3, whole + 2e-6) > plain + 0.1e-6


# Input files

def test_read_split(cases):
    split = supply_curve.read_split(cases / "supply_paths.toml")
    assert (split.corner, split.sample, split.ripple_mvpp) == ("typical", 1, 20.0)
    assert [entry.integrator for entry in split.paths] == [1, 1, 2]
    assert split.paths[0].phasor == pytest.approx(cmath.rect(5e-6, math.radians(110)))
    assert split.paths[2].error == pytest.approx(0.1e-6)


def test_a_garbled_split_is_refused(cases, tmp_path):
    with pytest.raises(MeasurementError, match="integrator 3"):
        supply_curve.read_split(cases / "supply_paths_garbled.toml")
    with pytest.raises(MeasurementError, match="cannot read"):
        supply_curve.read_split(tmp_path / "missing.toml")
    text = (cases / "supply_paths.toml").read_text()
    for drawn, patch, message in [("peak_uv = 5.0", 'peak_uv = "five"', "peak_uv"),
                                  ("frequency_hz = 36600", "frequency_hz = 10000", "phasors at"),
                                  ('name = "vcmo"', 'name = "drivers"', "share a name"),
                                  ("error_uv = 0.1\n", "\n", "error_uv"),
                                  ("sample = 1", "sample = -1", "sample")]:
        (tmp_path / "split.toml").write_text(text.replace(drawn, patch, 1))
        with pytest.raises(MeasurementError, match=message):
            supply_curve.read_split(tmp_path / "split.toml")
    (tmp_path / "split.toml").write_text("corner = \n")
    with pytest.raises(MeasurementError, match="cannot read"):
        supply_curve.read_split(tmp_path / "split.toml")
