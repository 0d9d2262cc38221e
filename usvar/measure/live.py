"""Signs of a live biquad in a quiet-input record: an input kick's ring and each OTA's supply current."""

import argparse
import math
from pathlib import Path

import numpy as np

from usvar.design.poles import pole_from_response
from usvar.measure.records import MeasurementError, read_figures, run

F0_HZ = 36600.0
Q = 10.0
CLOCK_HZ = 1.0e6
SAMPLE_OFFSET_S = 0.49e-6


def kick_ring(peak: float, start: float, f0: float = F0_HZ, q: float = Q, fc: float = CLOCK_HZ,
              offset: float = SAMPLE_OFFSET_S) -> float:
    """Peak of V1's free ring at start + offset after half a period of f0 at the input.

    The ideal loop has d = 1/R^2 - 1, ac from the pole angle and b = d, and branch b samples the
    input at the same instants at which V1 is read. The ring is what the tone fit reports as the
    mode's amplitude at its first sample.
    """
    radius, angle = pole_from_response(f0, q, fc)
    if not (math.isfinite(peak) and peak > 0):
        raise MeasurementError(f"kick peak {peak} V is not positive")
    burst_end = 0.5 / f0
    if not start >= burst_end:
        raise MeasurementError(f"the fit starts at {start:.4g} s, inside the kick that ends at {burst_end:.4g} s")
    d = 1 / radius**2 - 1
    ac = 2 + d - 2 * math.cos(angle) / radius
    count = math.floor((start + offset) * fc) + 24
    instants = np.arange(count) / fc + offset
    kick = np.where(instants < burst_end, peak * np.sin(2 * math.pi * f0 * instants), 0.0)
    v1 = np.zeros(count)
    state = 0.0
    previous = 0.0
    for n in range(count):
        v1[n] = (previous - state + d * kick[n]) / (1 + d)
        state += ac * v1[n]
        previous = v1[n]
    first = round(start * fc)
    index = np.arange(count - first, dtype=float)
    basis = np.column_stack([radius**index * np.cos(angle * index), radius**index * np.sin(angle * index)])
    terms, *_ = np.linalg.lstsq(basis, v1[first:], rcond=None)
    return float(math.hypot(*terms))


def check_mode(figures: dict[str, float], expected_mv: float, tolerance: float,
               f0_khz: tuple[float, float], q: tuple[float, float]) -> None:
    """The fitted mode must be the kick's ring: its frequency, Q and amplitude."""
    for name in ("mode_mv", "mode_f0_khz", "mode_q"):
        if name not in figures:
            raise MeasurementError(f"the fit gave no {name}")
    found = (f"the decaying mode was fitted at {figures['mode_f0_khz']:.5g} kHz, Q {figures['mode_q']:.4g} "
             f"and {figures['mode_mv']:.4g} mV where the input kick rings at {expected_mv:.4g} mV")
    if not f0_khz[0] <= figures["mode_f0_khz"] <= f0_khz[1] or not q[0] <= figures["mode_q"] <= q[1]:
        raise MeasurementError(f"the filter is not alive: {found}, its pole outside "
                               f"{f0_khz[0]:g} to {f0_khz[1]:g} kHz and Q {q[0]:g} to {q[1]:g}")
    if not abs(figures["mode_mv"] - expected_mv) <= tolerance * expected_mv:
        raise MeasurementError(f"the filter is not alive: {found}, more than {100 * tolerance:g}% off")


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
