"""Capacitor ratios from pole radius, pole angle and OTA gain."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from usvar.design.poles import response_from_pole

V2_SCALE = 1.4
ITERATION_LIMIT = 100


def gain_from_db(gain_db: float) -> float:
    return 10 ** (gain_db / 20)


# Published version 3 design

@dataclass(frozen=True)
class Version3Ratios:
    k: float
    alpha1: float
    alpha2: float
    ratio_a: float


def version3_finite_gain(radius: float, angle: float, gain: float, alpha2: float) -> Version3Ratios:
    """Eqs. (19a) to (20b) of "MOS Sampled Data Recursive Filters Using Switched
    Capacitor Integrators" (section IV.A), written with R and theta in place of
    the exponential and cosine of f0 and Q.

    Numerator and denominator of k are divided by the gain, so that an
    infinite gain gives the ideal design and not inf over inf.
    """
    inverse = 0.0 if math.isinf(gain) else 1 / gain
    gamma = 1 - (1 + alpha2) * inverse
    eta = 1 - alpha2 * inverse
    k = (2 * radius * math.cos(angle) - eta + (alpha2 * gamma - radius**2) * inverse) / (
        1 + (gamma * alpha2 - eta) * inverse
    )
    alpha1 = (radius**2 / k - eta) / (gamma * alpha2)
    ratio_a = (1 / (k * (1 + alpha1)) - 1) / alpha2
    return Version3Ratios(k, alpha1, alpha2, ratio_a)


# Two-integrator loop with finite gain

@dataclass(frozen=True)
class LoopRatios:
    d: float
    a: float
    c: float
    b: float


@dataclass(frozen=True)
class LoopCoefficients:
    """Per-update recursion of the loop at finite gain.

    (1 + loss1) V1[n] - V1[n-1] = -(a / scale1) W[n] + (b / scale1) Vin[n]
    (1 + loss2) W[n+1] - W[n] = (c / scale2) V1[n]
    """

    loss1: float
    loss2: float
    scale1: float
    scale2: float
    loop_gain: float


def loop_coefficients(ratios: LoopRatios, gain: float = math.inf, parasitic: float = 0.0) -> LoopCoefficients:
    """Charge conservation at both summing nodes, each at -Vout/A.

    Integrator 1 updates in phase 2 with branches d, a and b on its summing
    node, integrator 2 in phase 1 with branch c. Every ratio is taken against
    its own integrating capacitor, and parasitic is the summing-node
    capacitance over the integrating capacitance.
    """
    inverse = 0.0 if math.isinf(gain) else 1 / gain
    scale = 1 + (1 + parasitic) * inverse
    loss1 = (ratios.d * (1 + inverse) + (ratios.a + ratios.b) * inverse) / scale
    loss2 = ratios.c * inverse / scale
    loop_gain = ratios.a * ratios.c / scale**2
    return LoopCoefficients(loss1, loss2, scale, scale, loop_gain)


def denominator(coefficients: LoopCoefficients) -> np.ndarray:
    product = (1 + coefficients.loss1) * (1 + coefficients.loss2)
    middle = 2 + coefficients.loss1 + coefficients.loss2 - coefficients.loop_gain
    return np.array([product, -middle, 1.0])


def loop_poles(ratios: LoopRatios, gain: float = math.inf, parasitic: float = 0.0) -> tuple[float, float]:
    roots = np.roots(denominator(loop_coefficients(ratios, gain, parasitic)))
    upper = roots[np.argmax(roots.imag)]
    return abs(upper), cmath.phase(upper)


def loop_response(ratios: LoopRatios, frequency_ratio: float, gain: float = math.inf, parasitic: float = 0.0) -> complex:
    """V1 over Vin at f / fc."""
    coefficients = loop_coefficients(ratios, gain, parasitic)
    z = cmath.exp(2j * math.pi * frequency_ratio)
    return (ratios.b / coefficients.scale1) / _loop_divisor(coefficients, z)


def _loop_divisor(coefficients: LoopCoefficients, z: complex) -> complex:
    return (1 + coefficients.loss1 - 1 / z) + coefficients.loop_gain / ((1 + coefficients.loss2) * z - 1)


def synthesize(
    radius: float,
    angle: float,
    gain: float = math.inf,
    parasitic: float = 0.0,
    v2_scale: float = V2_SCALE,
) -> LoopRatios:
    """Ratios d, a, c and b that put the loop poles on R and theta at this gain.

    c over a is held at v2_scale squared, and b gives 0 dB at f0.
    """
    inverse = 0.0 if math.isinf(gain) else 1 / gain
    scale = 1 + (1 + parasitic) * inverse
    ratio_ca = v2_scale**2

    # loop gain and both losses, iterated on a
    a = math.sqrt((2 + 1 / radius**2 - 1 - 2 * math.cos(angle) / radius) / ratio_ca)
    for _ in range(ITERATION_LIMIT):
        loss2 = ratio_ca * a * inverse / scale
        loss1 = 1 / (radius**2 * (1 + loss2)) - 1
        loop_gain = 2 + loss1 + loss2 - 2 * math.cos(angle) / radius
        updated = math.sqrt(loop_gain * scale**2 / ratio_ca)
        converged = abs(updated - a) <= 1e-15 * updated
        a = updated
        if converged:
            break
    else:
        raise RuntimeError("loop ratio iteration did not converge")
    c = ratio_ca * a

    # input branch for 0 dB at f0
    coefficients = LoopCoefficients(loss1, loss2, scale, scale, loop_gain)
    f0_ratio, _ = response_from_pole(radius, angle, 1.0)
    b = scale * abs(_loop_divisor(coefficients, cmath.exp(2j * math.pi * f0_ratio)))

    # damping branch from the loss of integrator 1
    d = (loss1 * scale - (a + b) * inverse) / (1 + inverse)
    return LoopRatios(d, a, c, b)
