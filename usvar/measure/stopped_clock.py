"""State of the biquad after its clocks stop, and its settling once they run again."""

import argparse

import numpy as np

from usvar.measure.records import MeasurementError, read_wrdata, run, sample
from usvar.measure.startup import WINDOW_V, settle_time

# wrdata of the stopped-clock deck: output and summing-node common modes, V1, the clocks' sum
NAMES = ("cm1", "cm2", "sum1", "sum2", "v1", "clocks")
CLOCK_LOW_V = 0.05
CLOCK_HIGH_V = 0.9


def measure_table(table: np.ndarray, stop: float, restart: float, period: float, offset: float,
                  least: float = 0.0, bound: float | None = None) -> dict[str, float]:
    """The state at the end of the stop and the restart time.

    Each common mode must end the stop at least `least` volts off its reference, and the
    restart must take at most `bound` seconds where one is given.
    """
    if table.ndim != 2 or table.shape[1] != 2 * len(NAMES):
        raise MeasurementError(f"the record has {table.shape[-1]} columns where {2 * len(NAMES)} were expected")
    if not 0 < stop < restart < table[-1, 0]:
        raise MeasurementError(f"stop at {stop} s and restart at {restart} s do not lie inside the record")
    time = table[:, 0]
    columns = dict(zip(NAMES, (table[:, index] for index in range(1, 2 * len(NAMES), 2))))

    # the clocks must be quiet in the gap and switching after it
    stopped = (time > stop + period) & (time < restart - period)
    running = time > restart + period
    if not np.any(stopped) or not np.any(running):
        raise MeasurementError("the record holds no stopped or no running stretch")
    if np.max(columns["clocks"][stopped]) > CLOCK_LOW_V or np.max(columns["clocks"][running]) < CLOCK_HIGH_V:
        raise MeasurementError("the clocks did not stop and start again where the record says")

    # state left at the end of the stop
    end = np.flatnonzero(time <= restart)[-1]
    figures = {f"stopped_{name}_mv": 1e3 * float(columns[name][end]) for name in NAMES[:5]}
    nearest = min(NAMES[:4], key=lambda name: abs(columns[name][end]))
    if not abs(columns[nearest][end]) >= least:
        raise MeasurementError(f"{nearest} ends the stop {1e3 * columns[nearest][end]:.4g} mV off its reference, "
                               f"under {1e3 * least:g} mV, so the restart is not from drifted common modes")

    # the later common mode back within the window, sampled at the end of every phase
    deviations = np.array([sample(time, columns[name], period / 2, restart, offset) for name in NAMES[:4]])
    instants = restart + offset + period / 2 * np.arange(deviations.shape[1])
    back = settle_time(instants, deviations, WINDOW_V, float(time[-1]))
    figures["restart_us"] = 1e6 * (back - restart)
    if bound is not None and not back - restart <= bound:
        raise MeasurementError(f"the common modes took {figures['restart_us']:.4g} us after the restart to come "
                               f"back within {1e3 * WINDOW_V:g} mV, more than {1e6 * bound:g} us")
    return figures


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.stopped_clock", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--stop", type=float, required=True, help="instant the clocks stop (s)")
    parser.add_argument("--restart", type=float, required=True, help="instant the clocks run again (s)")
    parser.add_argument("--period", type=float, default=1e-6)
    parser.add_argument("--offset", type=float, default=0.49e-6, help="sampling instant within each phase (s)")
    parser.add_argument("--least-mv", type=float, default=0.0, help="least drift of every common mode in the stop")
    parser.add_argument("--bound-us", type=float, help="latest return of the common modes after the restart")
    args = parser.parse_args(argv)
    bound = None if args.bound_us is None else 1e-6 * args.bound_us
    return measure_table(read_wrdata(args.file), args.stop, args.restart, args.period, args.offset,
                         1e-3 * args.least_mv, bound)


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
