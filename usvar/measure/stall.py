"""Where a transient stopped: its last time steps and how fast each saved node was moving there."""

import argparse
import sys

import numpy as np

from usvar.measure.records import MeasurementError, read_wrdata

MINIMUM_POINTS = 3


def stall(table: np.ndarray, names: list[str], before: float = 1e-6) -> tuple[dict[str, float], list[tuple]]:
    """Last time point and steps, and for each node its value there, its slope over the last
    step and its value `before` seconds earlier, fastest first."""
    if table.ndim != 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"expected {len(names)} time and value pairs, got {table.shape[1]} columns")
    if table.shape[0] < MINIMUM_POINTS:
        raise MeasurementError(f"a stopped record needs at least {MINIMUM_POINTS} time points")
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasurementError("time column is not strictly in order")
    if not time[-1] - before >= time[0]:
        raise MeasurementError(f"the record is shorter than {before:.3g} s")

    summary = {"stop_us": 1e6 * time[-1], "last_step_s": float(steps[-1]),
               "step_before_s": float(steps[-2])}
    nodes = []
    for index, name in enumerate(names):
        values = table[:, 2 * index + 1]
        rate = (values[-1] - values[-2]) / steps[-1]
        nodes.append((name, float(values[-1]), float(rate) * 1e-6, float(np.interp(time[-1] - before, time, values))))
    nodes.sort(key=lambda node: -abs(node[2]))
    return summary, nodes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.stall", description=__doc__)
    parser.add_argument("file", help="wrdata file written after the stopped run")
    parser.add_argument("--names", nargs="+", required=True, help="one name for each saved vector, in order")
    parser.add_argument("--before", type=float, default=1e-6, help="earlier instant to show, in s before the stop")
    args = parser.parse_args(argv)
    try:
        summary, nodes = stall(read_wrdata(args.file), args.names, args.before)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in summary.items():
        print(f"{name} = {value:.7g}")
    print(f"node value_v rate_v_per_us value_{1e6 * args.before:g}us_before_v")
    for name, value, rate, earlier in nodes:
        print(f"{name} {value:.5f} {rate:.4g} {earlier:.5f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
