import math
from dataclasses import replace

import numpy as np
import pytest

from usvar.design import model, noise
from usvar.design.poles import pole_from_response
from usvar.measure.records import MeasurementError
from usvar.design.synthesis import loop_poles, loop_response, synthesize

RADIUS, ANGLE = pole_from_response(36.6e3, 10.0, 1e6)
UNIT = 0.33e-12
UNIT_AREA = 14.8**2


def units_of(capacitance: float) -> list[model.Unit]:
    """Whole units of 0.33 pF and one fraction of the same capacitance per area."""
    whole = int(capacitance // UNIT)
    rest = capacitance - whole * UNIT
    found = [model.Unit(UNIT, UNIT_AREA) for _ in range(whole)]
    return found + ([model.Unit(rest, UNIT_AREA * rest / UNIT)] if rest > 0 else [])


def parameters_for(ratios, gain=1e30, tau=1e-12, stray=0.0, integrating=28e-12, switches=1.0, **changes):
    """Both sides alike, every OTA with one gain and time constant."""
    side = {"integrating1": units_of(integrating), "integrating2": units_of(integrating),
            "b": units_of(ratios.b * integrating), "d": units_of(ratios.d * integrating),
            "a": units_of(ratios.a * integrating), "c": units_of(ratios.c * integrating)}
    strays = {"stray1": stray * integrating, "stray2": stray * integrating}
    parameters = model.Parameters(
        corner="typical", temperature_c=27.0, units={"positive": side, "negative": side},
        strays={"positive": strays, "negative": strays},
        amplifiers={name: model.Amplifier(gain, tau) for name in model.AMPLIFIERS},
        switches={name: switches for name in model.SWITCHED}, noise={})
    return replace(parameters, **changes)


@pytest.fixture
def ideal():
    return synthesize(RADIUS, ANGLE)


# Known answers of the charge equations

def test_ideal_loop_lands_on_the_synthesis(ideal):
    f0, q = model.poles(parameters_for(ideal))
    assert f0 == pytest.approx(36.6e3, rel=1e-9)
    assert q == pytest.approx(10.0, rel=1e-9)
    assert abs(model.response(parameters_for(ideal), 36.6e3)[0]) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("gain_db, stray", [(62, 0.0), (62, 0.05), (82.93, 0.02)])
def test_finite_gain_matches_the_synthesis_charge_equations(ideal, gain_db, stray):
    gain = 10 ** (gain_db / 20)
    parameters = parameters_for(ideal, gain=gain, stray=stray)
    radius, angle = loop_poles(ideal, gain, stray)
    roots = np.linalg.eigvals(model.loop(parameters).matrix)
    upper = roots[np.argmax(roots.imag)]
    assert abs(upper) == pytest.approx(radius, rel=1e-12)
    assert math.atan2(upper.imag, upper.real) == pytest.approx(angle, rel=1e-12)
    for frequency in (30e3, 36.6e3, 44e3):
        assert abs(model.response(parameters, frequency)[0]) == pytest.approx(
            abs(loop_response(ideal, frequency / 1e6, gain, stray)), rel=1e-9)


def test_predistorted_ratios_give_q_at_their_gain():
    gain = 10 ** (82.93 / 20)
    ratios = synthesize(RADIUS, ANGLE, gain)
    assert model.poles(parameters_for(ratios, gain=gain))[1] == pytest.approx(10.0, rel=1e-9)
    assert model.poles(parameters_for(ratios))[1] > 10.0


def test_damping_one_unit_short_doubles_q(ideal):
    half = replace(ideal, d=ideal.d / 2)
    double = replace(ideal, d=ideal.d * 2)
    _, q = model.poles(parameters_for(half))
    assert q == pytest.approx(20.0, rel=0.03)
    _, q = model.poles(parameters_for(double))
    assert q == pytest.approx(5.0, rel=0.03)


def test_hold_gain_scales_what_the_next_branch_reads(ideal):
    low = 10 ** (62 / 20)
    parameters = parameters_for(ideal)
    held = replace(parameters, amplifiers={**parameters.amplifiers, "ota1_hold": model.Amplifier(low, 1e-12)})
    system = model.loop(held)
    first = held.capacitors().mean("integrating1")
    assert system.hold1 == pytest.approx(first * (1 + 1e-30) / (first * (1 + 1 / low)), rel=1e-12)
    assert model.poles(held) != pytest.approx(model.poles(parameters), rel=1e-6)


# Settling

def test_settling_error_closed_forms():
    time = 450e-9
    assert model.settling_error(time, 40e-9) == pytest.approx(math.exp(-time / 40e-9), rel=1e-9)
    first, second = 40e-9, 10e-9
    two = (first * math.exp(-time / first) - second * math.exp(-time / second)) / (first - second)
    assert model.settling_error(time, first, second) == pytest.approx(two, rel=1e-9)
    assert model.settling_error(time, second, first) == pytest.approx(two, rel=1e-9)
    assert model.settling_error(time, 40e-9, 40e-9) == pytest.approx((1 + time / 40e-9) * math.exp(-time / 40e-9),
                                                                     rel=1e-9)
    with pytest.raises(MeasurementError):
        model.settling_error(time, 0.0)


def test_one_integrator_settles_to_its_closed_form(ideal):
    """Integrator 1 alone (a nearly zero) has its pole at e + (1 - e) / (1 + d)."""
    tau = 100e-9
    lonely = replace(ideal, a=1e-13)
    parameters = replace(parameters_for(lonely, tau=1e-15, switches=1e-6),
                         amplifiers={name: model.Amplifier(1e30, tau if name == "ota1_update" else 1e-15)
                                     for name in model.AMPLIFIERS})
    error = math.exp(-450e-9 / tau)
    d = parameters.capacitors().ratios["d"]
    roots = np.linalg.eigvals(model.loop(parameters).matrix)
    assert min(abs(roots - (error + (1 - error) / (1 + d)))) == pytest.approx(0.0, abs=1e-9)
    assert model.loop(parameters).errors[0] == pytest.approx(error, rel=1e-6)


def test_slow_settling_lowers_f0(ideal):
    """An update that leaves e of its step behind scales its integrator by about 1 - e."""
    f0, q = model.poles(parameters_for(ideal, tau=10e-9))
    slow_parameters = parameters_for(ideal, tau=150e-9)
    slow, slow_q = model.poles(slow_parameters)

    # the updating OTA and the holding one, both at 150 ns
    first, second = model.loop(slow_parameters).errors
    assert first == pytest.approx((1 + 3) * math.exp(-3), rel=1e-3) and second == pytest.approx(first, rel=1e-3)
    assert f0 == pytest.approx(36.6e3, rel=1e-9) and q == pytest.approx(10.0, rel=1e-9)
    assert slow / f0 == pytest.approx(math.sqrt((1 - first) * (1 - second)), rel=0.01)
    assert slow_q == pytest.approx(q, rel=0.01)


# Summing-node errors

def test_summing_node_gain_against_a_charge_simulation(ideal):
    """A slow error held at the summing node of integrator 1, run through the charge at that node clock by clock."""
    parameters = parameters_for(ideal)
    capacitors = parameters.capacitors()
    first, second = capacitors.mean("integrating1"), capacitors.mean("integrating2")
    b, d, a, c = (capacitors.mean(name) for name in ("b", "d", "a", "c"))
    count, f0 = 6000, 36.6e3
    error = np.sin(2 * math.pi * f0 * np.arange(count) / 1e6)
    v1, v2, trace = 0.0, 0.0, np.empty(count)
    for index in range(count):
        v2 = v2 + c / second * v1
        # every plate of d, a and b meets the node at the error, C1 keeps its charge across both phases
        v1 = (first * v1 - a * v2 + (d + a + b) * error[index]) / (first + d)
        trace[index] = v1
    tail = np.arange(count // 2, count)
    basis = np.column_stack([np.cos(2 * math.pi * f0 * tail / 1e6), np.sin(2 * math.pi * f0 * tail / 1e6)])
    amplitude = np.hypot(*np.linalg.lstsq(basis, trace[tail], rcond=None)[0])
    node1, _ = model.summing_node_gains(parameters, f0)
    assert node1 == pytest.approx(amplitude, rel=0.01)


# Noise

def test_noise_spectrum_integrates_to_the_noise_estimate(ideal):
    parameters = parameters_for(ideal)
    frequency, parts = model.noise_spectrum(parameters)
    total = 1e6 * math.sqrt(np.trapezoid(sum(parts.values()), frequency))
    estimate = noise.estimate(parameters.capacitors(), 27.0)
    assert total == pytest.approx(estimate.total_uvrms, rel=1e-12)


# Ratio mismatch

def test_monte_carlo_is_fixed_by_its_seed_and_follows_the_unit_area(ideal):
    parameters = parameters_for(ideal)
    f0, q = model.monte_carlo(parameters, 200, seed=7)
    again, _ = model.monte_carlo(parameters, 200, seed=7)
    assert np.array_equal(f0, again)
    assert abs(np.mean(f0) / 36.6e3 - 1) < 1e-3 and abs(np.mean(q) / 10 - 1) < 1e-2

    # four times the area of every unit, half the sigma
    larger = {side: {name: [replace(unit, area_um2=4 * unit.area_um2) for unit in found]
                     for name, found in branches.items()} for side, branches in parameters.units.items()}
    wide, _ = model.monte_carlo(replace(parameters, units=larger), 200, seed=7)
    assert np.std(wide) / np.std(f0) == pytest.approx(0.5, rel=1e-6)


# Parameter file

def test_parameter_file_round_trip(tmp_path, ideal):
    spectra = {name: np.full(noise.BAND_POINTS, 1e-15) for name in ("update1", "hold1")}
    parameters = parameters_for(ideal, gain=14000.0, tau=12e-9, stray=0.01, switches=900.0, noise=spectra)
    path = tmp_path / "parameters.toml"
    model.write_parameters(path, parameters)
    back = model.read_parameters(path)
    assert model.poles(back) == pytest.approx(model.poles(parameters), rel=1e-12)
    assert back.amplifiers == parameters.amplifiers and back.switches == parameters.switches
    assert model.figures(back)["model_noise_uvrms"] == pytest.approx(model.figures(parameters)["model_noise_uvrms"])


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("[amplifiers.ota2_hold]", "[amplifiers.ota2_held]"),
    lambda text: text.replace("gain = 14000.0", "gain = -14000.0", 1),
    lambda text: text.replace("c_ohm = 900.0", "c_ohm = nan"),
    lambda text: text.replace('corner = "typical"\n', ""),
    lambda text: text.replace("[units.negative]", "[units.negativ]"),
    lambda text: text.replace("[noise]\n", "[noise]\nupdate2 = [1.0, 2.0]\n"),
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_garbled_parameter_file_fails(tmp_path, ideal, edit):
    path = tmp_path / "parameters.toml"
    model.write_parameters(path, parameters_for(ideal, gain=14000.0, switches=900.0))
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasurementError):
        model.read_parameters(path)
    assert model.main([str(path)]) == 2


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_parameters(tmp_path / "absent.toml")
    assert model.main([str(tmp_path / "absent.toml")]) == 2


# Recorded sweeps

def test_response_table_holds_the_model_response(ideal):
    from usvar.design import sweeps

    parameters = parameters_for(ideal)
    frequency = np.array([20e3, 36.6e3, 60e3])
    lines = sweeps.response_table({"typical": parameters}, frequency).splitlines()
    assert lines[0] == "# frequency_hz typical_db typical_deg"
    table = np.loadtxt(lines[1:])
    assert table[:, 1] == pytest.approx(20 * np.log10(np.abs(model.response(parameters, frequency))), abs=1e-4)
    assert table[1, 1] == pytest.approx(0.0, abs=1e-4)


def test_monte_carlo_yield_counts_samples_inside_both_rows(ideal):
    from usvar.design import sweeps

    parameters = parameters_for(ideal)
    wide = {"f0": (36.0, 37.2), "q": (9.0, 11.0)}
    text, f0_khz, q = sweeps.monte_carlo_summary("typical", parameters, 100, 3, wide)
    assert text.endswith("inside the f0 and q rows 100 of 100")

    # only the samples above the median f0
    middle = float(np.median(f0_khz))
    _, again, _ = sweeps.monte_carlo_summary("typical", parameters, 100, 3, {"f0": (middle, 37.2), "q": (9.0, 11.0)})
    assert np.array_equal(again, f0_khz)
    text, _, _ = sweeps.monte_carlo_summary("typical", parameters, 100, 3, {"f0": (middle, 37.2), "q": (9.0, 11.0)})
    assert text.endswith(f"inside the f0 and q rows {int(np.sum(f0_khz >= middle))} of 100")


def test_row_limits_come_from_the_locked_rows(tmp_path):
    from usvar.design import sweeps

    assert sweeps.row_limits() == {"f0": (36.3438, 36.8562), "q": (9.2, 10.8)}
    partial = tmp_path / "limits.toml"
    partial.write_text('[[spec]]\nname = "f0"\nmin = 36.3\nmax = 36.9\n')
    with pytest.raises(MeasurementError):
        sweeps.row_limits(partial)
