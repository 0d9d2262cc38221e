"""Damped-sine fit of a ring-down sampled once a clock period."""

import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from usvar.design.poles import response_from_pole
from usvar.measure.records import MeasurementError, add_record_options, checked_samples, run, sampled_record

# One cycle of f0 is enough on a settled record. On the extracted biquad a fit of 28 samples
# gave f0 within 0.0003% and Q within 0.01% of a fit of 56.
MINIMUM_SAMPLES = 25
MINIMUM_CYCLES = 1
MAXIMUM_RESIDUAL = 0.05


@dataclass(frozen=True)
class Ringdown:
    radius: float
    angle: float
    f0: float
    q: float
    amplitude: float
    phase: float
    offset: float
    residual: float


def prony(samples: np.ndarray) -> complex | None:
    """Upper pole from y[n] = p1 y[n-1] + p2 y[n-2] + c by least squares, or None if real."""
    basis = np.column_stack([samples[1:-1], samples[:-2], np.ones(len(samples) - 2)])
    (p1, p2, _), *_ = np.linalg.lstsq(basis, samples[2:], rcond=None)
    if p1**2 + 4 * p2 >= 0:
        return None
    return complex(p1 / 2, math.sqrt(-(p1**2 + 4 * p2)) / 2)


def spectral_start(samples: np.ndarray) -> complex:
    """Pole at the strongest FFT bin, for records that linear prediction cannot read."""
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    peak = int(np.argmax(spectrum[1:])) + 1
    return 0.99 * complex(math.cos(2 * math.pi * peak / len(samples)), math.sin(2 * math.pi * peak / len(samples)))


def model(parameters: np.ndarray, index: np.ndarray) -> np.ndarray:
    radius, angle, cosine, sine, offset = parameters
    envelope = radius**index
    return envelope * (cosine * np.cos(angle * index) + sine * np.sin(angle * index)) + offset


def quadrature(radius: float, angle: float, samples: np.ndarray, index: np.ndarray) -> np.ndarray:
    """Cosine, sine and offset terms for a fixed pole, by linear least squares."""
    envelope = radius**index
    basis = np.column_stack([envelope * np.cos(angle * index), envelope * np.sin(angle * index), np.ones_like(index)])
    terms, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return terms


def fit(samples, fc: float = 1.0e6, maximum_residual: float = MAXIMUM_RESIDUAL) -> Ringdown:
    """Fit y[n] = A R^n cos(theta n + phi) + offset to samples taken at fc.

    The residual is the rms misfit over the rms of the fitted damped sine.
    """
    samples = checked_samples(samples, fc, MINIMUM_SAMPLES, "the ring-down")
    if np.ptp(samples) <= 1e-12 * max(np.max(np.abs(samples)), 1e-30):
        raise MeasurementError("ring-down is flat")

    # start from linear prediction
    index = np.arange(len(samples), dtype=float)
    pole = prony(samples)
    if pole is None:
        pole = spectral_start(samples)
    radius, angle = abs(pole), math.atan2(pole.imag, pole.real)
    start = np.concatenate([[radius, angle], quadrature(radius, angle, samples, index)])
    start[0] = min(start[0], 1.5)

    # refine all five terms
    solution = least_squares(
        lambda parameters: model(parameters, index) - samples,
        start,
        bounds=([1e-6, 0.0, -np.inf, -np.inf, -np.inf], [1.5, math.pi, np.inf, np.inf, np.inf]),
        x_scale="jac",
        xtol=1e-14,
        ftol=1e-14,
        gtol=1e-14,
        max_nfev=200,
    )
    radius, angle, cosine, sine, offset = (float(value) for value in solution.x)

    if radius >= 1:
        raise MeasurementError(f"ring-down is not damped (R = {radius:.6f})")
    if angle * len(samples) < 2 * math.pi * MINIMUM_CYCLES or angle > math.pi * 0.99:
        raise MeasurementError(f"ring-down does not oscillate within the record (theta = {angle:.4g})")
    oscillation = model(solution.x, index) - offset
    spread = math.sqrt(np.mean(oscillation**2))
    if spread == 0:
        raise MeasurementError("fitted damped sine has no amplitude")
    residual = math.sqrt(np.mean(solution.fun**2)) / spread
    if residual > maximum_residual:
        raise MeasurementError(f"record is not a damped sine (fit residual {residual:.3g} above {maximum_residual:g})")

    f0, q = response_from_pole(radius, angle, fc)
    return Ringdown(
        radius=radius,
        angle=angle,
        f0=f0,
        q=q,
        amplitude=math.hypot(cosine, sine),
        phase=math.atan2(-sine, cosine),
        offset=offset,
        residual=residual,
    )


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.ringdown", description=__doc__)
    add_record_options(parser)
    parser.add_argument("--max-residual", type=float, default=MAXIMUM_RESIDUAL,
                        help="largest rms misfit over rms signal that counts as a damped sine")
    args = parser.parse_args(argv)
    result = fit(sampled_record(args), 1 / args.period, args.max_residual)
    return {
        "f0_khz": result.f0 / 1e3,
        "q": result.q,
        "radius": result.radius,
        "theta": result.angle,
        "fit_residual": result.residual,
    }


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
