"""Settling of the output and summing-node common modes after power-up, with both OTAs alive at the end."""

import argparse
import sys

import numpy as np

from usvar.measure import live
from usvar.measure.overload import BOOST_TOLERANCE_V, REST_TOLERANCE_V
from usvar.measure.records import MeasurementError, add_record_options, read_figures, read_wrdata, run, sample, signal
from usvar.measure.settling import CUTOFF_V

WINDOW_V = 0.020

# column order of the deck's file of operating-point nodes
NODES = ("fold1p", "fold1n", "fold2p", "fold2n", "vcn1", "vcn2", "boost1p", "boost1n", "boost2p", "boost2n")
FOLDS = {"fold1p": "vcn1", "fold1n": "vcn1", "fold2p": "vcn2", "fold2n": "vcn2"}
BOOSTER_PAIRS = (("boost1p", "boost1n"), ("boost2p", "boost2n"))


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


def operating_point(table: np.ndarray, since: float, period: float, offset: float) -> tuple[dict[str, float], list[str]]:
    """Fold nodes and booster outputs at the phase ends from `since` to the end of the record.

    Every fold node must stay within the rest tolerance of its VCN, every booster output
    above the cut-off level, and the two sides of each booster within their tolerance of
    each other. Returns the worst of each and a line for every miss.
    """
    if table.shape[1] != 2 * len(NODES):
        raise MeasurementError(f"expected {len(NODES)} time and value pairs of "
                               f"{', '.join(NODES)}, got {table.shape[1]} columns")
    time = table[:, 0]
    if not time[0] <= since < time[-1]:
        raise MeasurementError(f"the node record {time[0]:.6g} to {time[-1]:.6g} s does not reach {since:.6g} s")
    sampled = {}
    for index, name in enumerate(NODES):
        _, values = signal(table, 2 * index + 1)
        sampled[name] = sample(time, values, period, since, offset)
    if sampled[NODES[0]].size < 2:
        raise MeasurementError(f"fewer than two phase ends lie after {since:.6g} s")

    misses = []
    fold_off = 0.0
    for name, reference in FOLDS.items():
        off = sampled[name] - sampled[reference]
        worst = float(off[np.argmax(np.abs(off))])
        fold_off = max(fold_off, abs(worst))
        if abs(worst) > REST_TOLERANCE_V:
            misses.append(f"{name} ends {1e3 * worst:.3g} mV from its VCN (at most {1e3 * REST_TOLERANCE_V:g} mV), "
                          "so its OTA is not at its operating point")
    least = min(float(np.min(sampled[name])) for pair in BOOSTER_PAIRS for name in pair)
    apart = 0.0
    for positive, negative in BOOSTER_PAIRS:
        for name in (positive, negative):
            low = float(np.min(sampled[name]))
            if low <= CUTOFF_V:
                misses.append(f"{name} ends as low as {1e3 * low:.3g} mV, at or under the {1e3 * CUTOFF_V:g} mV "
                              "cut-off, so its cascode is off")
        gap = sampled[positive] - sampled[negative]
        worst = float(gap[np.argmax(np.abs(gap))])
        apart = max(apart, abs(worst))
        if abs(worst) > BOOST_TOLERANCE_V:
            misses.append(f"{positive} and {negative} end {1e3 * worst:.3g} mV apart (at most "
                          f"{1e3 * BOOST_TOLERANCE_V:g} mV), so one side is not at its operating point")
    figures = {"fold_off_mv": 1e3 * fold_off, "booster_least_mv": 1e3 * least, "booster_apart_mv": 1e3 * apart}
    return figures, misses


def deviations_of(table: np.ndarray, columns: list[int], start: float | None, period: float, offset: float,
                  stop: float | None) -> np.ndarray:
    values = []
    for column in columns:
        time, deviation = signal(table, column)
        values.append(sample(time, deviation, period, start, offset, stop))
    count = min(len(deviation) for deviation in values)
    return np.array([deviation[:count] for deviation in values])


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.startup", description=__doc__)
    add_record_options(parser)
    parser.add_argument("--columns", type=int, nargs="+", default=[1],
                        help="output deviation columns, each the common mode less its reference")
    parser.add_argument("--summing", type=int, nargs="+", default=[],
                        help="summing-node deviation columns, each the common mode less VCMI")
    parser.add_argument("--window", type=float, default=WINDOW_V, help="settling window in V")
    parser.add_argument("--nodes", help="wrdata file of " + ", ".join(NODES))
    parser.add_argument("--currents", help="'block current' lines of each OTA's supply current in A")
    parser.add_argument("--blocks", nargs="+", default=["ota1", "ota2"], help="blocks held to the current floor")
    parser.add_argument("--floor-ua", type=float, help="least mean supply current of each block")
    parser.add_argument("--tail", type=float, default=10e-6, help="span at the end of the record for the nodes in s")
    args = parser.parse_args(argv)
    if (args.currents is None) != (args.floor_ua is None):
        parser.error("--currents and --floor-ua go together")
    if args.floor_ua is not None and not args.floor_ua > 0:
        parser.error("--floor-ua must be positive")
    if not args.tail > 0:
        parser.error("--tail must be positive")
    table = read_wrdata(args.file)
    length = float(table[-1, 0])
    start = table[0, 0] if args.start is None else args.start

    # sample at the end of every phase, where the switches are still
    groups = {"output": args.columns}
    if args.summing:
        groups["summing"] = args.summing
    figures = {}
    unsettled = []
    for group, columns in groups.items():
        deviations = deviations_of(table, columns, args.start, args.period, args.offset, args.stop)
        instants = start + args.offset + args.period * np.arange(deviations.shape[1])
        figures[f"{group}_us"] = 1e6 * settle_time(instants, deviations, args.window, length)
        if not settled(deviations, args.window):
            unsettled.append(group)
    figures["settle_us"] = max(figures[f"{group}_us"] for group in groups)

    # Each OTA must be alive at the end, since the switched capacitors alone pump the common
    # modes to their references with the bias open, only more slowly.
    dead = []
    if args.currents is not None:
        found, dead = live.under_floor(read_figures(args.currents), args.blocks, 1e-6 * args.floor_ua)
        figures.update(found)
    if args.nodes is not None:
        found, misses = operating_point(read_wrdata(args.nodes), length - args.tail, args.period, args.offset)
        figures.update(found)
        dead += misses

    # a biquad that has not started is a miss, so it gets a figure and no error
    for group in unsettled:
        print(f"note: {'a common mode' if group == 'output' else 'a summing-node common mode'} ends the record "
              f"outside {1e3 * args.window:g} mV, so settle_us is the record length, {1e6 * length:g} us",
              file=sys.stderr)
    for miss in dead:
        print(f"note: {miss}; settle_us is the record length, {1e6 * length:g} us", file=sys.stderr)
    if dead:
        figures["settle_us"] = 1e6 * length
    return figures


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
