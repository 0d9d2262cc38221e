"""Summing nodes of both integrators against VCMI at one instant, such as the first sample of a fit."""

import argparse

import numpy as np

from usvar.measure.records import MeasurementError, read_wrdata, run

# Column order of the deck's wrdata file
NODES = ("x1p", "x1n", "x2p", "x2n")
SIGNALS = (*NODES, "vcmi")

# Settled summing nodes sit 2 to 8 mV from VCMI at the end of a phase, and the held-phase
# bench holds their common modes to the same 20 mV.
BOUND_MV = 20.0


def offsets(table: np.ndarray, instant: float) -> dict[str, float]:
    """Each summing node less VCMI at the instant, in mV, linearly interpolated."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * len(SIGNALS):
        raise MeasurementError(f"expected {len(SIGNALS)} time and value pairs ({', '.join(SIGNALS)}), "
                               f"got {table.shape[-1]} columns")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time column is not in order")
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"the instant {instant:.6g} s lies outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    values = {name: float(np.interp(instant, time, table[:, 2 * index + 1])) for index, name in enumerate(SIGNALS)}
    return {name: 1e3 * (values[name] - values["vcmi"]) for name in NODES}


def check(table: np.ndarray, instant: float, bound_mv: float = BOUND_MV) -> dict[str, float]:
    """Every summing node within the bound of VCMI at the instant; the farthest one's offset as a figure."""
    found = offsets(table, instant)
    worst = max(NODES, key=lambda name: abs(found[name]))
    if not abs(found[worst]) <= bound_mv:
        raise MeasurementError(
            f"{worst.upper()} lies {found[worst]:.3g} mV from VCMI at {1e6 * instant:.6g} us, more than "
            f"{bound_mv:g} mV, so the biquad had not settled when the fit starts")
    return {"summing_start_mv": found[worst]}


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.summing", description=__doc__)
    parser.add_argument("file", help="wrdata file of " + ", ".join(SIGNALS))
    parser.add_argument("--at", type=float, required=True, help="instant in s")
    parser.add_argument("--bound-mv", type=float, default=BOUND_MV, help="largest offset from VCMI in mV")
    args = parser.parse_args(argv)
    return check(read_wrdata(args.file), args.at, args.bound_mv)


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
