"""State of the biquad after its clocks stop, and its settling once they run again."""

import argparse

import numpy as np

from usvar.measure.records import MeasurementError, read_wrdata, run, sample
from usvar.measure.startup import WINDOW_V, settle_time

# wrdata of the stopped-clock deck: output and summing-node common modes, V1, the clocks' sum
NAMES = ("cm1", "cm2", "sum1", "sum2", "v1", "clocks")
CLOCK_LOW_V = 0.05
CLOCK_HIGH_V = 0.9


def measure_table(table: np.ndarray, stop: float, restart: float, period: float, offset: float) -> dict[str, float]:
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

    # the later common mode back within the window, sampled at the end of every phase
    deviations = np.array([sample(time, columns[name], period / 2, restart, offset) for name in NAMES[:4]])
    instants = restart + offset + period / 2 * np.arange(deviations.shape[1])
    back = settle_time(instants, deviations, WINDOW_V, float(time[-1]))
    figures["restart_us"] = 1e6 * (back - restart)
    return figures


def measure(argv: list[str] | None = None) -> dict[str, float]:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.stopped_clock", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--stop", type=float, required=True, help="instant the clocks stop (s)")
    parser.add_argument("--restart", type=float, required=True, help="instant the clocks run again (s)")
    parser.add_argument("--period", type=float, default=1e-6)
    parser.add_argument("--offset", type=float, default=0.49e-6, help="sampling instant within each phase (s)")
    args = parser.parse_args(argv)
    return measure_table(read_wrdata(args.file), args.stop, args.restart, args.period, args.offset)


def main(argv: list[str] | None = None) -> int:
    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
