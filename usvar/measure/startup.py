"""Settling time of the output common modes after power-up."""

import argparse
import sys

import numpy as np

from usvar.measure.records import MeasurementError, add_record_options, read_wrdata, run, sample, signal

WINDOW_V = 0.020


def settled(deviations: np.ndarray, window: float = WINDOW_V) -> bool:
    """Whether every deviation ends the record inside the window."""
    deviations = np.atleast_2d(np.asarray(deviations, dtype=float))
    return bool(np.all(np.abs(deviations[:, -1]) <= window))


def settle_time(instants: np.ndarray, deviations: np.ndarray, window: float = WINDOW_V,
                length: float | None = None) -> float:
    """First instant from which every deviation stays inside the window.

    A record that ends outside the window reports its own length (the last
    instant unless given), which is then a lower bound on the settling time.
    """
    instants = np.asarray(instants, dtype=float)
    deviations = np.atleast_2d(np.asarray(deviations, dtype=float))
    if instants.size < 2 or deviations.shape[-1] != instants.size:
        raise MeasurementError("start-up record needs matching instants and deviations")
    if not np.all(np.isfinite(deviations)):
        raise MeasurementError("start-up record contains non-finite deviations")
    outside = np.flatnonzero(np.any(np.abs(deviations) > window, axis=0))
    if outside.size == 0:
        return float(instants[0])
    last = outside[-1]
    if last + 1 < instants.size:
        return float(instants[last + 1])
    return float(instants[-1] if length is None else length)


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.startup", description=__doc__)
    add_record_options(parser)
    parser.add_argument("--columns", type=int, nargs="+", default=[1],
                        help="deviation columns, each the common mode less its reference")
    parser.add_argument("--window", type=float, default=WINDOW_V, help="settling window in V")
    args = parser.parse_args(argv)
    table = read_wrdata(args.file)

    # sample at the end of every phase, where the switches are still
    deviations = []
    for column in args.columns:
        time, values = signal(table, column)
        deviations.append(sample(time, values, args.period, args.start, args.offset, args.stop))
    count = min(len(values) for values in deviations)
    start = table[0, 0] if args.start is None else args.start
    instants = start + args.offset + args.period * np.arange(count)
    deviations = np.array([values[:count] for values in deviations])
    length = float(table[-1, 0])
    if not settled(deviations, args.window):
        # a common mode stuck at a rail is a miss, so it gets a figure and no error
        print(f"note: a common mode ends the record outside {1e3 * args.window:g} mV, "
              f"so settle_us is the record length, {1e6 * length:g} us", file=sys.stderr)
    return {"settle_us": settle_time(instants, deviations, args.window, length) * 1e6}


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
