"""Signs of a live biquad in a quiet-input record: an input kick's ring and each OTA's supply current."""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from usvar.design.poles import pole_from_response, response_from_pole
from usvar.measure.records import MeasurementError, checked_samples, read_figures, run

F0_HZ = 36.6e3
Q = 10.0
CLOCK_HZ = 1.0e6
SAMPLE_OFFSET_S = 0.49e-6

# the f0 and q rows' limits, which the kick's ring must meet
F0_LIMITS_KHZ = (36.3438, 36.8562)
Q_LIMITS = (9.2, 10.8)

# A free ring fitted over less than a period of f0 still holds its pole well: 21 samples with
# 1 uV of noise on a 5.8 mV ring gave Q within 0.15%.
MINIMUM_RING_SAMPLES = 16
MAXIMUM_RING_RESIDUAL = 0.05


class DeadFilter(MeasurementError):
    """The record is whole, but the filter in it did not ring as a live one does."""


def kick(instants, peak: float, f0: float = F0_HZ, kick_start: float = 0.0) -> np.ndarray:
    """Half a period of f0 at the given peak from kick_start, zero before and after."""
    lag = np.asarray(instants, dtype=float) - kick_start
    return np.where((lag >= 0) & (lag < 0.5 / f0), peak * np.sin(2 * math.pi * f0 * lag), 0.0)


def ideal_ring(peak: float, start: float, f0: float = F0_HZ, q: float = Q, fc: float = CLOCK_HZ,
               offset: float = SAMPLE_OFFSET_S, kick_start: float = 0.0, lag: int = 0) -> tuple[float, float]:
    """Peak and phase (rad) of V1's free ring at start + offset after half a period of f0 at the input.

    The ideal loop has d = 1/R^2 - 1, ac from the pole angle and b = d, and branch b samples the
    input at the same instants at which V1 is read, or lag clock periods before them. The ring is
    what a fit of A R^n cos(theta n + phase) from the first sample after start reports.
    """
    radius, angle = pole_from_response(f0, q, fc)
    if not (math.isfinite(peak) and peak > 0):
        raise MeasurementError(f"kick peak {peak} V is not positive")
    if not (math.isfinite(kick_start) and kick_start >= 0):
        raise MeasurementError(f"kick start {kick_start} s is not a time in the record")
    burst_end = kick_start + 0.5 / f0
    if not start >= burst_end:
        raise MeasurementError(f"the fit starts at {start:.4g} s, inside the kick that ends at {burst_end:.4g} s")
    d = 1 / radius**2 - 1
    ac = 2 + d - 2 * math.cos(angle) / radius
    count = math.floor((start + offset) * fc) + 24
    instants = np.arange(count) / fc + offset
    drive = kick(instants - lag / fc, peak, f0, kick_start)
    v1 = np.zeros(count)
    state = 0.0
    previous = 0.0
    for n in range(count):
        v1[n] = (previous - state + d * drive[n]) / (1 + d)
        state += ac * v1[n]
        previous = v1[n]
    first = round(start * fc)
    index = np.arange(count - first, dtype=float)
    basis = np.column_stack([radius**index * np.cos(angle * index), radius**index * np.sin(angle * index)])
    (cosine, sine), *_ = np.linalg.lstsq(basis, v1[first:], rcond=None)
    return float(math.hypot(cosine, sine)), float(math.atan2(-sine, cosine))


def kick_ring(peak: float, start: float, f0: float = F0_HZ, q: float = Q, fc: float = CLOCK_HZ,
              offset: float = SAMPLE_OFFSET_S, kick_start: float = 0.0, lag: int = 0) -> float:
    """Peak of V1's free ring at start + offset after the kick, as the tone fit reports the mode's amplitude."""
    return ideal_ring(peak, start, f0, q, fc, offset, kick_start, lag)[0]


@dataclass(frozen=True)
class Ring:
    amplitude: float
    phase: float
    f0: float
    q: float
    offset: float
    residual: float


def _ring_terms(samples, index, radius, angle):
    envelope = radius**index
    basis = np.column_stack([envelope * np.cos(angle * index), envelope * np.sin(angle * index),
                             np.ones_like(index)])
    terms, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return terms, samples - basis @ terms


def fit_ring(samples, fc: float = CLOCK_HZ) -> Ring:
    """Fit A R^n cos(theta n + phase) + offset to a free ring sampled once a clock period.

    The residual is the rms misfit over the rms of the fitted damped sine, which the caller
    holds to MAXIMUM_RING_RESIDUAL. Too few samples is an error of the bench, and a record that
    holds no decaying ring raises DeadFilter.
    """
    samples = checked_samples(samples, fc, MINIMUM_RING_SAMPLES, "the ring after the kick")
    if np.ptp(samples) <= 1e-9 * max(np.max(np.abs(samples)), 1e-3):
        raise DeadFilter("V1 holds no ring after the kick")

    # coarse search over the pole, each point solved for its linear terms, then refined
    index = np.arange(samples.size, dtype=float)
    radii = 1 - np.geomspace(0.5, 1e-4, 24)
    angles = np.linspace(0.01, 0.98 * math.pi, 160)
    start = min(((radius, angle) for radius in radii for angle in angles),
                key=lambda pole: float(np.sum(_ring_terms(samples, index, *pole)[1] ** 2)))
    solution = least_squares(lambda pole: _ring_terms(samples, index, *pole)[1], start,
                             bounds=([0.2, 0.0], [1.2, math.pi]), x_scale=[1e-3, 1e-2],
                             xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=400)
    radius, angle = (float(value) for value in solution.x)
    (cosine, sine, offset), misfit = _ring_terms(samples, index, radius, angle)

    if not (0 < radius < 1 and 0 < angle < math.pi):
        raise DeadFilter(f"V1 holds no decaying ring after the kick (pole at R = {radius:.5g}, theta = {angle:.4g})")

    # A pole that turns less than a quarter of a cycle over the record is a plain decay, whose
    # cosine and sine terms grow without bound as theta goes to zero.
    if angle * samples.size < math.pi / 2:
        raise DeadFilter(f"V1 decays after the kick without ringing (pole at R = {radius:.5g}, "
                         f"theta = {angle:.3g})")
    spread = math.sqrt(np.mean((samples - offset - misfit) ** 2))
    if spread == 0:
        raise DeadFilter("V1 holds no ring after the kick")
    residual = math.sqrt(np.mean(misfit**2)) / spread
    f0, q = response_from_pole(radius, angle, fc)
    return Ring(float(math.hypot(cosine, sine)), float(math.atan2(-sine, cosine)), f0, q, float(offset), residual)


def check_mode(figures: dict[str, float], expected_mv: float, tolerance: float,
               f0_khz: tuple[float, float], q: tuple[float, float]) -> None:
    """The fitted mode must be the kick's ring: its frequency, Q and amplitude."""
    for name in ("mode_mv", "mode_f0_khz", "mode_q"):
        if name not in figures:
            raise MeasurementError(f"the fit gave no {name}")
    found = (f"the decaying mode was fitted at {figures['mode_f0_khz']:.5g} kHz, Q {figures['mode_q']:.4g} "
             f"and {figures['mode_mv']:.4g} mV where the input kick rings at {expected_mv:.4g} mV")
    if not f0_khz[0] <= figures["mode_f0_khz"] <= f0_khz[1] or not q[0] <= figures["mode_q"] <= q[1]:
        raise DeadFilter(f"the filter is not alive: {found}, its pole outside "
                         f"{f0_khz[0]:g} to {f0_khz[1]:g} kHz and Q {q[0]:g} to {q[1]:g}")
    if not abs(figures["mode_mv"] - expected_mv) <= tolerance * expected_mv:
        raise DeadFilter(f"the filter is not alive: {found}, more than {100 * tolerance:g}% off")


def check_phase(found: float, expected: float, tolerance_deg: float) -> float:
    """The ring's phase in rad must lie within the tolerance of the ideal loop's; returns the difference in degrees."""
    apart = math.degrees(math.remainder(found - expected, 2 * math.pi))
    if not abs(apart) <= tolerance_deg:
        raise DeadFilter(f"the filter is not alive: its ring is {apart:.4g} deg from the ideal loop's "
                         f"(at most {tolerance_deg:g} deg), so it did not answer the kick as a live filter does")
    return apart


def check_residual(ring: Ring, maximum: float = MAXIMUM_RING_RESIDUAL) -> None:
    """The ring must be a damped sine, or its pole says nothing."""
    if not ring.residual <= maximum:
        raise DeadFilter(f"the filter is not alive: V1 after the kick is not a damped sine (fit residual "
                         f"{ring.residual:.3g} above {maximum:g})")


def check_currents(measured: dict[str, float], blocks: list[str], floor: float) -> dict[str, float]:
    """Each block's mean supply current in A must reach the floor; returns them in uA."""
    if not blocks:
        raise MeasurementError("no block current to check")
    figures = {}
    for block in blocks:
        if block not in measured:
            raise MeasurementError(f"the bench wrote no supply current of {block}")
        current = measured[block]
        if not current >= floor:
            raise MeasurementError(
                f"{block} drew {1e6 * current:.4g} uA from the supply, under its floor of {1e6 * floor:.4g} uA, "
                f"so its bias is dead or open"
            )
        figures[f"{block}_ua"] = 1e6 * current
    return figures


def under_floor(measured: dict[str, float], blocks: list[str], floor: float) -> tuple[dict[str, float], list[str]]:
    """Each block's current in uA, and a line for each one under the floor.

    For a bench whose figure already counts a dead block as a miss. A block with no
    current in the record is still an error.
    """
    if not blocks:
        raise MeasurementError("no block current to check")
    figures, dead = {}, []
    for block in blocks:
        if block not in measured:
            raise MeasurementError(f"the bench wrote no supply current of {block}")
        current = measured[block]
        figures[f"{block}_ua"] = 1e6 * current
        if not current >= floor:
            dead.append(f"{block} drew {1e6 * current:.4g} uA from the supply, under its floor of "
                        f"{1e6 * floor:.4g} uA, so its bias is dead or open")
    return figures, dead


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.live", description=__doc__)
    parser.add_argument("file", type=Path, help="'block current' lines written by the bench deck, in A")
    parser.add_argument("--blocks", nargs="+", required=True, help="blocks whose current is held to the floor")
    parser.add_argument("--floor-ua", type=float, required=True, help="least mean supply current of each")
    args = parser.parse_args(argv)
    if not args.floor_ua > 0:
        parser.error("--floor-ua must be positive")
    return check_currents(read_figures(args.file), args.blocks, 1e-6 * args.floor_ua)


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
