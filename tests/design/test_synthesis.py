import math
import tomllib

import pytest

from usvar.design import ratios
from usvar.design.poles import pole_from_response, response_from_pole
from usvar.design.sizing import GRID_UM, MINIMUM_SIDE_UM, UNIT_PF, UNIT_SIDE_UM, side_for, size_loop, square_capacitance
from usvar.design.synthesis import gain_from_db, loop_poles, loop_response, synthesize, version3_finite_gain

F0, Q, FC = 36.6e3, 10.0, 1.0e6


# Filter I of the published design

def test_filter_one_ratios_from_finite_gain_equations():
    radius, angle = pole_from_response(0.0366, 73.14, 1.0)
    design = version3_finite_gain(radius, angle, gain=6000, alpha2=1.99)

    # half of the last published digit
    assert design.alpha1 == pytest.approx(0.02796, abs=5e-6)
    assert design.ratio_a == pytest.approx(0.01498, abs=5e-6)


def test_filter_one_needs_its_finite_gain():
    radius, angle = pole_from_response(0.0366, 73.14, 1.0)
    for gain in (1e12, 3000, -6000):
        design = version3_finite_gain(radius, angle, gain=gain, alpha2=1.99)
        assert abs(design.ratio_a / 0.01498 - 1) > 0.01


@pytest.mark.parametrize("gain", [math.inf, 1e15])
def test_filter_one_ideal_limit_meets_transfer_function(gain):
    radius, angle = pole_from_response(0.0366, 73.14, 1.0)
    design = version3_finite_gain(radius, angle, gain=gain, alpha2=1.99)
    k = 1 / ((1 + design.alpha1) * (1 + design.ratio_a * design.alpha2))

    assert k == pytest.approx(design.k, rel=1e-9)
    assert k + 1 == pytest.approx(2 * radius * math.cos(angle), rel=1e-9)
    assert k * (1 + design.alpha1 * design.alpha2) == pytest.approx(radius**2, rel=1e-9)


def test_filter_one_finite_gain_tends_to_the_ideal_design():
    radius, angle = pole_from_response(0.0366, 73.14, 1.0)
    ideal = version3_finite_gain(radius, angle, gain=math.inf, alpha2=1.99)
    assert math.isfinite(ideal.ratio_a) and ideal.k == pytest.approx(2 * radius * math.cos(angle) - 1, rel=1e-12)

    # the correction falls as 1/A
    errors = [abs(version3_finite_gain(radius, angle, gain=gain, alpha2=1.99).ratio_a / ideal.ratio_a - 1)
              for gain in (1e4, 1e5)]
    assert errors[0] == pytest.approx(10 * errors[1], rel=0.05)


# Poles

def test_pole_round_trip():
    for f0, q in ((36.6e3, 10.0), (20e3, 3.0), (3.75e3, 73.14)):
        radius, angle = pole_from_response(f0, q, FC)
        assert response_from_pole(radius, angle, FC) == pytest.approx((f0, q), rel=1e-12)


def test_usvar_pole():
    radius, angle = pole_from_response(F0, Q, FC)
    assert radius == pytest.approx(math.exp(-math.pi * 0.0366 / 10), rel=1e-12)
    assert angle == pytest.approx(0.2296769, rel=1e-6)


# Usvar loop ratios

def test_ideal_ratios():
    radius, angle = pole_from_response(F0, Q, FC)
    ideal = synthesize(radius, angle)

    assert ideal.d == pytest.approx(0.02326, rel=1e-3)
    assert ideal.a * ideal.c == pytest.approx(0.05326, rel=1e-3)
    assert ideal.a == pytest.approx(0.165, rel=2e-3)
    assert ideal.c == pytest.approx(0.323, rel=2e-3)
    assert ideal.c / ideal.a == pytest.approx(1.96, rel=1e-12)
    assert ideal.b == pytest.approx(ideal.d, rel=0.01)
    assert abs(loop_response(ideal, 0.0366)) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("gain_db", [62, 65, 66, 80])
def test_predistorted_poles_on_target(gain_db):
    radius, angle = pole_from_response(F0, Q, FC)
    gain, parasitic = gain_from_db(gain_db), 0.5 / 28
    predistorted = synthesize(radius, angle, gain, parasitic)

    assert loop_poles(predistorted, gain, parasitic) == pytest.approx((radius, angle), rel=1e-12)
    assert abs(loop_response(predistorted, 0.0366, gain, parasitic)) == pytest.approx(1.0, rel=1e-12)
    assert predistorted.d < synthesize(radius, angle).d


def test_predistortion_shrinks_with_gain():
    radius, angle = pole_from_response(F0, Q, FC)
    ideal = synthesize(radius, angle)
    shifts = [ideal.d - synthesize(radius, angle, gain_from_db(gain_db), 0.5 / 28).d for gain_db in (62, 66, 80)]
    assert shifts[0] > shifts[1] > shifts[2] > 0
    # loss of about 0.53 / A over both integrators
    assert shifts[0] * gain_from_db(62) == pytest.approx(0.53, rel=0.1)


# Arrays

def test_unit_capacitor():
    assert UNIT_PF == pytest.approx(1.5e-3 * 14.8**2 + 40e-6 * 4 * 14.8, rel=1e-12)
    assert UNIT_PF == pytest.approx(0.330928, rel=1e-6)
    assert square_capacitance(side_for(0.1)) == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("gain_db", [62, 65, 70])
def test_arrays(gain_db):
    radius, angle = pole_from_response(F0, Q, FC)
    predistorted = synthesize(radius, angle, gain_from_db(gain_db), 0.5 / 28)
    branches = size_loop(predistorted)
    integrating_units = 2.4 / predistorted.d

    # d is two whole units and a 0.4-unit square
    assert branches["d"].units == 2 and branches["d"].fraction_side_um == pytest.approx(9.34, abs=0.01)
    assert branches["d"].capacitance_pf == pytest.approx(2.4 * UNIT_PF, rel=2e-4)
    assert branches["integrating"].capacitance_pf == pytest.approx(integrating_units * UNIT_PF, abs=0.002)
    assert 33.5 < branches["integrating"].capacitance_pf < 35.5

    for name, ratio in (("integrating", 1.0), ("a", predistorted.a), ("c", predistorted.c), ("b", predistorted.b)):
        found = branches[name]
        side = found.fraction_side_um
        if side is not None:
            assert MINIMUM_SIDE_UM <= side < UNIT_SIDE_UM
            assert side / GRID_UM == pytest.approx(round(side / GRID_UM), abs=1e-6)
        target = ratio * integrating_units * UNIT_PF
        assert found.units == math.floor(ratio * integrating_units) or side is None
        # half a grid step on two edges, or a dropped fraction under half the smallest device
        allowance = max(1.5e-3 * 2 * 14.8 * GRID_UM, square_capacitance(MINIMUM_SIDE_UM) / 2)
        assert abs(found.capacitance_pf - target) <= allowance


# Ratio file

def test_ratio_file(cases):
    path = cases / "generated_ratios_65db.toml"
    assert ratios.main(["--gain-db", "65", "--out", str(path)]) == 0
    text = path.read_text()
    content = tomllib.loads(text)

    assert text.splitlines()[0].startswith("# Generated by python3 -m usvar.design.ratios --gain-db 65 --out ")
    assert content["ota"]["gain_db"] == 65
    assert content["ideal"]["d"] == pytest.approx(0.02326, rel=1e-3)
    assert content["predistorted"]["d"] < content["ideal"]["d"]
    assert content["sized"]["f0_hz"] == pytest.approx(F0, rel=1e-4)
    assert content["sized"]["q"] == pytest.approx(Q, rel=1e-4)
    assert content["ideal_at_gain"]["q"] == pytest.approx(Q * (1 - 0.013), abs=0.05)
    names = [branch["name"] for branch in content["branch"]]
    assert names == ["integrating", "d", "a", "c", "b"]


def test_gain_from_the_ota_bench_is_the_mean_of_its_four_gains():
    from usvar.design.ratios import bench_gain_db
    from usvar.measure.records import MeasurementError

    figures = {"gain_ota1_phase1_db": 74.0, "gain_ota1_phase2_db": 76.0,
               "gain_ota2_phase1_db": 75.0, "gain_ota2_phase2_db": 79.0, "pm_ota1_phase1_deg": 85.0}
    assert bench_gain_db(figures) == pytest.approx(76.0)
    del figures["gain_ota2_phase1_db"]
    with pytest.raises(MeasurementError, match="gain_ota2_phase1_db"):
        bench_gain_db(figures)
