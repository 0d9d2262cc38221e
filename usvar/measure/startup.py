"""Settling of the output and summing-node common modes after power-up, and the kick's ring of a live filter."""

import argparse
import math
import sys

import numpy as np

from usvar.measure import live
from usvar.measure.overload import BOOST_TOLERANCE_V
from usvar.measure.records import MeasurementError, add_record_options, read_figures, read_wrdata, run, sample, signal
from usvar.measure.settling import CUTOFF_V

WINDOW_V = 0.020

# The kick at the input pins must be the one the ideal loop is given.
INPUT_TOLERANCE = 0.01

# V1 is read at the end of phase 1, a whole clock period after branch b sampled the input
# that it answers, since b samples in phase 1 and integrator 1 updates in phase 2.
READ_LAG_PERIODS = 1

# The ring's phase against the ideal loop's. A second ring of half the kick's, which the
# amplitude's 50% allows, moves it by up to 30 deg, while the f0 row's 0.7% moves it by about
# 1 deg over the 14 us from the kick to the fit. A kick 2.3 us early or late moves it by 30 deg.
PHASE_TOLERANCE_DEG = 30.0

# column order of the deck's file of booster outputs
NODES = ("boost1p", "boost1n", "boost2p", "boost2n")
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


def boosters(table: np.ndarray, since: float, period: float, offset: float) -> tuple[dict[str, float], list[str]]:
    """Booster outputs at the phase ends from `since` to the end of the record.

    Every booster output must stay above the cut-off level, and the two sides of each
    booster within their tolerance of each other. Returns the worst of each and a line
    for every miss.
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
    least = min(float(np.min(values)) for values in sampled.values())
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
    return {"booster_least_mv": 1e3 * least, "booster_apart_mv": 1e3 * apart}, misses


def deviations_of(table: np.ndarray, columns: list[int], start: float | None, period: float, offset: float,
                  stop: float | None) -> np.ndarray:
    values = []
    for column in columns:
        time, deviation = signal(table, column)
        values.append(sample(time, deviation, period, start, offset, stop))
    count = min(len(deviation) for deviation in values)
    return np.array([deviation[:count] for deviation in values])


def check_input(table: np.ndarray, peak: float, kick_start: float, f0: float, period: float, offset: float,
                tolerance: float = INPUT_TOLERANCE) -> dict[str, float]:
    """The differential input at branch b's sampling instants against the kick that the deck meant."""
    time, values = signal(table, 1)
    samples = sample(time, values, period, None, offset)
    instants = time[0] + offset + period * np.arange(samples.size)
    shape = live.kick(instants, 1.0, f0, kick_start)
    if not instants[-1] >= kick_start + 0.5 / f0:
        raise MeasurementError(f"the input record ends at {time[-1]:.6g} s, before the kick is over")
    amplitude = float(shape @ samples) / float(shape @ shape)
    misfit = float(np.max(np.abs(samples - amplitude * shape)))
    if not abs(amplitude - peak) <= tolerance * peak:
        raise MeasurementError(f"the input pins carried a kick of {1e3 * amplitude:.5g} mV peak from "
                               f"{1e6 * kick_start:g} us where the deck meant {1e3 * peak:.5g} mV "
                               f"(more than {100 * tolerance:g}% off)")
    if not misfit <= tolerance * peak:
        raise MeasurementError(f"the input pins left the meant kick by {1e3 * misfit:.3g} mV, "
                               f"more than {100 * tolerance:g}% of its peak")
    return {"input_kick_mv": 1e3 * amplitude, "input_misfit_mv": 1e3 * misfit}


def dead_by(check, *arguments) -> list[str]:
    """The line of the DeadFilter that a check raises, if it raises one."""
    try:
        check(*arguments)
    except live.DeadFilter as error:
        return [str(error)]
    return []


def check_ring(table: np.ndarray, peak: float, kick_start: float, f0: float, period: float, offset: float,
               tolerance: float, phase_tolerance_deg: float, f0_khz: tuple[float, float],
               q: tuple[float, float]) -> tuple[dict[str, float], list[str]]:
    """V1's free ring after the kick against the ideal loop's: its pole, amplitude and phase.

    The fit starts with the first clock period after the kick. Returns the figures and a line
    for every miss.
    """
    fit_start = math.ceil((kick_start + 0.5 / f0) / period * (1 - 1e-9)) * period
    amplitude, phase = live.ideal_ring(peak, fit_start, f0, fc=1 / period, offset=offset, kick_start=kick_start,
                                       lag=READ_LAG_PERIODS)
    time, values = signal(table, 1)
    samples = sample(time, values, period, fit_start, offset)
    figures = {"kick_ring_mv": 1e3 * amplitude, "kick_ring_deg": math.degrees(phase)}
    try:
        ring = live.fit_ring(samples, 1 / period)
    except live.DeadFilter as error:
        return figures, [str(error)]

    figures.update({"mode_mv": 1e3 * ring.amplitude, "mode_f0_khz": ring.f0 / 1e3, "mode_q": ring.q,
                    "mode_deg": math.degrees(ring.phase), "mode_residual": ring.residual})
    misses = dead_by(live.check_residual, ring)
    misses += dead_by(live.check_mode, figures, 1e3 * amplitude, tolerance, f0_khz, q)
    misses += dead_by(live.check_phase, ring.phase, phase, phase_tolerance_deg)
    return figures, misses


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.startup", description=__doc__)
    add_record_options(parser)
    parser.add_argument("--columns", type=int, nargs="+", default=[1],
                        help="output deviation columns, each the common mode less its reference")
    parser.add_argument("--summing", type=int, nargs="+", default=[],
                        help="summing-node deviation columns, each the common mode less VCMI")
    parser.add_argument("--window", type=float, default=WINDOW_V, help="settling window in V")
    parser.add_argument("--bound-us", type=float, required=True,
                        help="the row's bound, which the record must outlast")
    parser.add_argument("--ring", required=True, help="wrdata file of the differential output V1")
    parser.add_argument("--input", required=True, help="wrdata file of the differential input")
    parser.add_argument("--kick-mv", type=float, required=True, help="peak of the half period of f0 at the input")
    parser.add_argument("--kick-start", type=float, required=True, help="start of the kick in s")
    parser.add_argument("--freq", type=float, default=live.F0_HZ, help="frequency of the kick in Hz")
    parser.add_argument("--clock-period", type=float, default=1 / live.CLOCK_HZ, help="clock period in s")
    parser.add_argument("--clock-offset", type=float, default=live.SAMPLE_OFFSET_S,
                        help="instant in each clock period at which branch b samples the input and V1 is read")
    parser.add_argument("--kick-tolerance", type=float, default=0.5, help="largest relative error of the ring")
    parser.add_argument("--phase-tolerance-deg", type=float, default=PHASE_TOLERANCE_DEG,
                        help="largest phase error of the ring")
    parser.add_argument("--ring-f0-khz", type=float, nargs=2, default=live.F0_LIMITS_KHZ, metavar=("LOW", "HIGH"))
    parser.add_argument("--ring-q", type=float, nargs=2, default=live.Q_LIMITS, metavar=("LOW", "HIGH"))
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
    if not (args.kick_mv > 0 and args.kick_start >= 0 and args.freq > 0):
        parser.error("--kick-mv and --freq must be positive and --kick-start not negative")
    if not (args.clock_period > 0 and 0 <= args.clock_offset < args.clock_period):
        parser.error("--clock-offset must lie within one positive --clock-period")
    if not (0 < args.kick_tolerance < 1 and 0 < args.phase_tolerance_deg < 180):
        parser.error("--kick-tolerance must lie between 0 and 1 and --phase-tolerance-deg between 0 and 180")
    table = read_wrdata(args.file)
    length = float(table[-1, 0])
    start = table[0, 0] if args.start is None else args.start

    # A dead biquad prints the record length, which must miss the row.
    if not 1e6 * length > args.bound_us:
        raise MeasurementError(f"the record ends at {1e6 * length:.6g} us, no later than the row's bound of "
                               f"{args.bound_us:g} us, so a biquad that has not started would meet it")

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

    # The switched capacitors alone pump the common modes to their references with both OTAs
    # dead, so the filter must also ring as the ideal loop does after the kick.
    peak = 1e-3 * args.kick_mv
    figures.update(check_input(read_wrdata(args.input), peak, args.kick_start, args.freq, args.clock_period,
                               args.clock_offset))
    found, dead = check_ring(read_wrdata(args.ring), peak, args.kick_start, args.freq, args.clock_period,
                             args.clock_offset, args.kick_tolerance, args.phase_tolerance_deg,
                             tuple(args.ring_f0_khz), tuple(args.ring_q))
    figures.update(found)
    if args.currents is not None:
        found, misses = live.under_floor(read_figures(args.currents), args.blocks, 1e-6 * args.floor_ua)
        figures.update(found)
        dead += misses
    if args.nodes is not None:
        found, misses = boosters(read_wrdata(args.nodes), length - args.tail, args.period, args.offset)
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
