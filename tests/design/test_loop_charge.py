"""The loop ratios against a phase-by-phase charge simulation of both integrators."""

import math

import numpy as np
import pytest

from usvar.design.poles import pole_from_response, response_from_pole
from usvar.design.sizing import size_loop, sized_ratios
from usvar.design.synthesis import gain_from_db, synthesize

F0, Q, FC = 36.6e3, 10.0, 1.0e6
PARASITIC = 0.5 / 28

# top and bottom plate of each capacitor in phase 1 and in phase 2
CONNECTIONS = {
    "integrating1": (("x1", "v1"), ("x1", "v1")),
    "parasitic1": (("x1", "ground"), ("x1", "ground")),
    "d": (("ground", "ground"), ("x1", "v1")),
    "a": (("ground", "ground"), ("x1", "v2")),
    "b": (("ground", "input"), ("x1", "ground")),
    "integrating2": (("x2", "v2"), ("x2", "v2")),
    "parasitic2": (("x2", "ground"), ("x2", "ground")),
    "c": (("x2", "v1 inverted"), ("ground", "ground")),
}
SUMMING_NODES = ("x1", "x2")


class LoopCircuit:
    """Signal charges of the two-integrator loop, each OTA output at -A times its summing node."""

    def __init__(self, ratios, gain, parasitic):
        self.gain = gain
        self.capacitance = {
            "integrating1": 1.0,
            "integrating2": 1.0,
            "parasitic1": parasitic,
            "parasitic2": parasitic,
            "d": ratios.d,
            "a": ratios.a,
            "b": ratios.b,
            "c": ratios.c,
        }
        self.charge = dict.fromkeys(CONNECTIONS, 0.0)
        self.summing = np.zeros(2)

    def node(self, name, input_voltage):
        """Node voltage as coefficients of (x1, x2) and a constant."""
        gain = self.gain
        return {
            "ground": (np.zeros(2), 0.0),
            "input": (np.zeros(2), input_voltage),
            "x1": (np.array([1.0, 0.0]), 0.0),
            "x2": (np.array([0.0, 1.0]), 0.0),
            "v1": (np.array([-gain, 0.0]), 0.0),
            "v1 inverted": (np.array([gain, 0.0]), 0.0),
            "v2": (np.array([0.0, -gain]), 0.0),
        }[name]

    def voltage(self, name, input_voltage):
        coefficients, constant = self.node(name, input_voltage)
        return coefficients @ self.summing + constant

    def phase(self, number, input_voltage):
        matrix = np.zeros((2, 2))
        charge = np.zeros(2)

        # each summing node keeps the charge of the plates that join it
        for row, summing in enumerate(SUMMING_NODES):
            for name, plates in CONNECTIONS.items():
                top, bottom = plates[number - 1]
                for own, other, sign in ((top, bottom, 1.0), (bottom, top, -1.0)):
                    if own != summing:
                        continue
                    charge[row] += sign * self.charge[name]
                    own_coefficients, _ = self.node(own, input_voltage)
                    other_coefficients, other_constant = self.node(other, input_voltage)
                    matrix[row] += self.capacitance[name] * (own_coefficients - other_coefficients)
                    charge[row] += self.capacitance[name] * other_constant

        self.summing = np.linalg.solve(matrix, charge)
        for name, plates in CONNECTIONS.items():
            top, bottom = plates[number - 1]
            self.charge[name] = self.capacitance[name] * (
                self.voltage(top, input_voltage) - self.voltage(bottom, input_voltage)
            )

    def run(self, inputs):
        """V1 at the end of every phase 2, with Vin sampled in phase 1."""
        outputs = []
        for input_voltage in inputs:
            self.phase(1, input_voltage)
            self.phase(2, 0.0)
            outputs.append(-self.gain * self.summing[0])
        return np.array(outputs)


def simulated_pole(ratios, gain, cycles=400):
    circuit = LoopCircuit(ratios, gain, PARASITIC)
    inputs = np.zeros(cycles)
    inputs[0] = 1.0
    output = circuit.run(inputs)[5:]

    # second-order linear prediction on the free ring
    basis = np.column_stack([output[1:-1], output[:-2]])
    (first, second), *_ = np.linalg.lstsq(basis, output[2:], rcond=None)
    upper = max(np.roots([1.0, -first, -second]), key=lambda root: root.imag)
    return abs(upper), math.atan2(upper.imag, upper.real)


def target():
    return pole_from_response(F0, Q, FC)


def test_ideal_ratios_with_very_high_gain():
    radius, angle = target()
    found = simulated_pole(synthesize(radius, angle), 1e9)
    assert found[0] == pytest.approx(radius, rel=1e-8)
    assert found[1] == pytest.approx(angle, rel=1e-7)


@pytest.mark.parametrize("gain_db", [62, 66, 80])
def test_predistorted_ratios_land_on_target(gain_db):
    radius, angle = target()
    gain = gain_from_db(gain_db)
    found = simulated_pole(synthesize(radius, angle, gain, PARASITIC), gain)
    assert found[0] == pytest.approx(radius, rel=1e-6)
    assert found[1] == pytest.approx(angle, rel=1e-6)


@pytest.mark.parametrize("gain_db, low, high", [(62, 1.5, 2.2), (66, 0.9, 1.4)])
def test_ideal_ratios_lose_q_at_finite_gain(gain_db, low, high):
    radius, angle = target()
    found = simulated_pole(synthesize(radius, angle), gain_from_db(gain_db))
    _, q = response_from_pole(*found, FC)
    assert low < 100 * (1 - q / Q) < high


def test_unity_gain_at_centre_frequency():
    radius, angle = target()
    gain = gain_from_db(62)
    circuit = LoopCircuit(synthesize(radius, angle, gain, PARASITIC), gain, PARASITIC)
    index = np.arange(4000)
    output = circuit.run(np.cos(2 * math.pi * F0 / FC * index))[-2000:]

    settled = index[-2000:]
    basis = np.column_stack([np.cos(2 * math.pi * F0 / FC * settled), np.sin(2 * math.pi * F0 / FC * settled)])
    (cosine, sine), *_ = np.linalg.lstsq(basis, output, rcond=None)
    assert math.hypot(cosine, sine) == pytest.approx(1.0, rel=1e-6)


def test_drawn_arrays_hold_f0_and_q():
    radius, angle = target()
    gain = gain_from_db(65)
    drawn = sized_ratios(size_loop(synthesize(radius, angle, gain, PARASITIC)))
    f0, q = response_from_pole(*simulated_pole(drawn, gain), FC)
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert q == pytest.approx(Q, rel=1e-3)
