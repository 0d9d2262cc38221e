"""Booster cut-off and settling at the end of each phase, from the carrier's full-rate record.

Each booster output is followed through every phase for its least value and its time at or
below 50 mV. Each output is then fitted, over the last 100 ns of every phase, with a constant
plus one exponential, and the exponential left at the end of the phase is the settling error.
In the phase in which an output updates it is taken relative to that phase's output step, and
in the phase in which it holds, relative to the largest update step of the record.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from usvar.measure.records import MeasurementError, print_figures, read_wrdata

# column order of the deck's wrdata file
SIGNALS = ("ph1", "ph2", "v1", "v2", "boost1p", "boost1n", "boost2p", "boost2n",
           "fold1p", "fold1n", "fold2p", "fold2n", "vcn1", "vcn2")
BOOSTERS = ("boost1p", "boost1n", "boost2p", "boost2n")
FOLDS = {"fold1p": "vcn1", "fold1n": "vcn1", "fold2p": "vcn2", "fold2n": "vcn2"}

# Phase 1 owns the first half of each clock period and phase 2 the second, each from just
# before its own rising edge, so that a dip after an edge falls in the phase it starts. The
# ends are the sampling instants of the carrier post, as fractions of the period.
PHASE_STARTS = {1: 0.0, 2: 0.5}
PHASE_ENDS = {1: 0.49, 2: 0.99}

# V1 updates in phase 2 and V2 in phase 1, and each holds in the other
UPDATES = {"v1": 2, "v2": 1}
HOLDS = {"v1": 1, "v2": 2}

CUTOFF_V = 0.05
BUDGET = 1e-4

# The tail fit's window, and what it needs to resolve an exponential there: enough accepted
# points, and solver steps no longer than half the budget's 40 ns OTA time constant, since
# a longer step damps a tail of that speed by the integration formula, not by the circuit.
# A window of 100 ns keeps the end of the main settling out of the fit, which a single
# exponential cannot follow together with a slower part.
TAIL_S = 100e-9
LEAST_POINTS = 12
LONGEST_STEP_S = 20e-9

# A tail that the fit can only call slower than two clock periods is a drift, and it is
# counted as if it settled with 2 us, which overstates what it leaves.
TAUS_S = np.geomspace(2e-9, 2e-6, 241)
DRIFT_S = 1e-6

# Only phases whose step is at least half the record's largest are held to the budget,
# since a small step leaves an error that the floor swamps.
LEAST_STEP = 0.5

# standard errors between a resolved error and the floor
CONFIDENCE = 3.0


@dataclass(frozen=True)
class Tail:
    error: float
    spread: float
    tau: float
    motion: float
    largest_step: float
    points: int


def phase_windows(start: float, stop: float, period: float = 1e-6) -> list[tuple[int, float, float]]:
    """(phase, window start, end instant) of every whole phase between start and stop."""
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasurementError(f"phase window {start:.6g} to {stop:.6g} s is empty")
    windows = []
    first = math.floor(start / period + 1e-9)
    last = math.ceil(stop / period + 1e-9)
    for cycle in range(first, last + 1):
        for phase in (1, 2):
            begin = (cycle + PHASE_STARTS[phase]) * period
            end = (cycle + PHASE_ENDS[phase]) * period
            if begin >= start - 1e-12 * period and end <= stop + 1e-12 * period:
                windows.append((phase, begin, end))
    if not windows:
        raise MeasurementError(f"no whole phase lies between {start:.6g} and {stop:.6g} s")
    return windows


def time_below(time: np.ndarray, values: np.ndarray, level: float) -> float:
    """Time that a piecewise-linear waveform spends at or below the level."""
    total = 0.0
    for (t0, t1), (a, b) in zip(zip(time[:-1], time[1:]), zip(values[:-1], values[1:])):
        span = t1 - t0
        if a <= level and b <= level:
            total += span
        elif a <= level or b <= level:
            total += span * (level - min(a, b)) / abs(b - a)
    return total


def window(time: np.ndarray, values: np.ndarray, begin: float, end: float) -> tuple[np.ndarray, np.ndarray]:
    """The waveform between two instants, with the values at both ends interpolated."""
    inside = (time > begin) & (time < end)
    edges = np.interp([begin, end], time, values)
    return (np.concatenate([[begin], time[inside], [end]]),
            np.concatenate([[edges[0]], values[inside], [edges[1]]]))


def clock_check(time: np.ndarray, columns: dict, windows) -> None:
    """Each phase's clock is high at its sampled end and the other one low, as the fixture means."""
    for name in ("ph1", "ph2"):
        if not np.max(columns[name]) > 0.5:
            raise MeasurementError(f"{name} never rises above 0.5 V")
    for phase, _, end in windows:
        own, other = (columns["ph1"], columns["ph2"]) if phase == 1 else (columns["ph2"], columns["ph1"])
        high = np.max(own)
        if not (np.interp(end, time, own) > 0.9 * high and np.interp(end, time, other) < 0.1 * high):
            raise MeasurementError(f"phase {phase} ending at {1e6 * end:.4g} us does not match the clocks there")


def boosters(time: np.ndarray, columns: dict, windows, period: float, stop: float,
             level: float = CUTOFF_V) -> dict[str, float]:
    figures = {}
    worst_low, worst_time, worst_rise = math.inf, 0.0, -math.inf
    phases_low = np.zeros(len(windows), dtype=bool)
    for name in BOOSTERS:
        lows, times = [], []
        for index, (_, begin, _) in enumerate(windows):
            stretch = window(time, columns[name], begin, min(begin + period / 2, stop))
            lows.append(float(np.min(stretch[1])))
            times.append(time_below(*stretch, level))
            phases_low[index] |= lows[-1] <= level
        count = sum(low <= level for low in lows)
        figures[f"{name}_least_mv"] = 1e3 * min(lows)
        figures[f"{name}_below_ns"] = 1e9 * max(times)
        figures[f"{name}_phases"] = float(count)
        worst_low = min(worst_low, min(lows))
        worst_time = max(worst_time, max(times))
    for name, reference in FOLDS.items():
        rise = columns[name] - columns[reference]
        inside = (time >= windows[0][1]) & (time <= min(windows[-1][1] + period / 2, stop))
        worst_rise = max(worst_rise, float(np.max(rise[inside])))
    figures.update({
        "booster_least_mv": 1e3 * worst_low,
        "booster_below_ns": 1e9 * worst_time,
        "booster_phases": float(phases_low.sum()),
        "phases": float(len(windows)),
        "fold_above_vcn_mv": 1e3 * worst_rise,
    })
    return figures


def tail_fit(time: np.ndarray, values: np.ndarray, end: float, span: float | None = None) -> Tail:
    """Constant plus exponential over the accepted points of the tail, the exponential's value at the end.

    The spread is the standard error of that value from the fit's own misfit, which
    holds the solver's jitter as well as any departure from one exponential. The motion
    is the largest departure from the end value over the window.
    """
    span = TAIL_S if span is None else span
    inside = (time >= end - span) & (time < end)
    points = np.concatenate([time[inside], [end]])
    samples = np.concatenate([values[inside], [np.interp(end, time, values)]])
    motion = float(np.max(np.abs(samples - samples[-1])))
    steps = np.diff(np.concatenate([time[time <= end - span][-1:], points]))
    if points.size < LEAST_POINTS:
        return Tail(math.nan, math.nan, math.nan, motion, float(np.max(steps, initial=span)), int(points.size))

    # The exponential is scaled to 1 at the window's start, where it is largest.
    def fitted(tau):
        basis = np.column_stack([np.ones(points.size), np.exp(-(points - points[0]) / tau)])
        solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return float(np.sum((samples - basis @ solution) ** 2)), basis, solution

    # grid first, then the best grid point refined between its neighbours
    misfits = [fitted(tau)[0] for tau in TAUS_S]
    best = int(np.argmin(misfits))
    low, high = TAUS_S[max(best - 1, 0)], TAUS_S[min(best + 1, TAUS_S.size - 1)]
    refined = minimize_scalar(lambda logtau: fitted(math.exp(logtau))[0], bounds=(math.log(low), math.log(high)),
                              method="bounded", options={"xatol": 1e-6})
    tau = math.exp(refined.x) if refined.fun <= misfits[best] else float(TAUS_S[best])
    misfit, basis, solution = fitted(tau)
    variance = misfit / max(points.size - 3, 1)
    covariance = variance * np.linalg.pinv(basis.T @ basis)
    left = math.exp(-(end - points[0]) / tau)
    return Tail(float(solution[1] * left), float(math.sqrt(covariance[1, 1]) * left), float(tau), motion,
                float(np.max(steps)), int(points.size))


def unresolved_note(label: str, unresolved: list[Tail], count: int, budget: float) -> str:
    tail = max(unresolved, key=lambda tail: tail.largest_step)
    return (f"{label} is not resolved in {len(unresolved)} of {count} phases: "
            f"{tail.points} accepted points in the last {1e9 * TAIL_S:g} ns with steps up to "
            f"{1e9 * tail.largest_step:.3g} ns, against {LEAST_POINTS} points and steps of at most "
            f"{1e9 * LONGEST_STEP_S:g} ns, so the record cannot decide the {budget:g} budget")


def judged(prefix: str, label: str, chosen: list[Tail], sizes: np.ndarray, budget: float,
           phase_words: str) -> tuple[dict[str, float], list[str]]:
    """Figures and notes of the tails, each error over its size."""
    errors = np.array([abs(tail.error) for tail in chosen]) / sizes
    bounds = np.array([abs(tail.error) + CONFIDENCE * tail.spread for tail in chosen]) / sizes
    lowest = np.array([abs(tail.error) - CONFIDENCE * tail.spread for tail in chosen]) / sizes
    motions = np.array([tail.motion for tail in chosen]) / sizes
    worst = int(np.argmax(bounds))
    drifts = sum(tail.tau > DRIFT_S for tail in chosen)
    figures = {
        f"{prefix}_resolved": 1.0,
        prefix: float(np.max(errors)),
        f"{prefix}_bound": float(bounds[worst]),
        f"{prefix}_error_uv": 1e6 * abs(chosen[worst].error),
        f"{prefix}_tau_ns": 1e9 * chosen[worst].tau,
        f"{prefix}_motion": float(np.max(motions)),
        f"{prefix}_drifts": float(drifts),
    }
    notes = []
    if drifts:
        notes.append(f"{label} ends {drifts} of {len(chosen)} phases in a drift that the fit calls slower than "
                     f"{1e6 * DRIFT_S:g} us, counted as settling with {1e6 * TAUS_S[-1]:g} us")
    if np.max(lowest) > budget:
        notes.append(f"{label} misses the {budget:g} settling budget: {np.max(errors):.3g} of {phase_words}, "
                     f"at least {np.max(lowest):.3g} beyond the fit's spread")
    elif bounds[worst] > budget:
        notes.append(f"{label} settling cannot be told from the {budget:g} budget: {np.max(errors):.3g} of "
                     f"{phase_words} with a bound of {bounds[worst]:.3g}")
    return figures, notes


def settling(time: np.ndarray, columns: dict, windows, period: float,
             budget: float = BUDGET) -> tuple[dict[str, float], list[str]]:
    figures, notes = {}, []
    for name, phase in UPDATES.items():
        ends = [end for own, _, end in windows if own == phase]
        steps = np.array([np.interp(end, time, columns[name]) - np.interp(end - period / 2, time, columns[name])
                          for end in ends])
        largest = float(np.max(np.abs(steps)))
        if not largest > 0:
            raise MeasurementError(f"{name} does not move between the ends of its phases")
        figures[f"settling_{name}_step_mv"] = 1e3 * largest

        # update phases, each held to its own step
        tails = [tail_fit(time, columns[name], end) for end in ends]
        held = [index for index, step in enumerate(steps) if abs(step) >= LEAST_STEP * largest]
        unresolved = [tail for tail in tails if not resolved(tail)]
        if unresolved:
            notes.append(unresolved_note(f"{name} settling", unresolved, len(tails), budget))
            figures[f"settling_{name}_resolved"] = 0.0
        else:
            found, said = judged(f"settling_{name}", name, [tails[index] for index in held], np.abs(steps[held]),
                                 budget, "the step")
            figures.update(found)
            figures[f"settling_{name}_phases"] = float(len(held))
            notes += said

        # Hold phases, every one held to the largest update step. In its hold phase an output
        # recovers from the charge that the other integrator's branch draws from it, and what
        # is left at the end is read by that integrator as it updates.
        ends = [end for own, _, end in windows if own == HOLDS[name]]
        tails = [tail_fit(time, columns[name], end) for end in ends]
        unresolved = [tail for tail in tails if not resolved(tail)]
        if unresolved:
            notes.append(unresolved_note(f"{name} hold settling", unresolved, len(tails), budget))
            figures[f"settling_{name}_hold_resolved"] = 0.0
            continue
        found, said = judged(f"settling_{name}_hold", f"{name} in its hold phase", tails,
                             np.full(len(tails), largest), budget, "the largest update step")
        figures.update(found)
        figures[f"settling_{name}_hold_phases"] = float(len(tails))
        notes += said
    return figures, notes


def resolved(tail: Tail) -> bool:
    return tail.points >= LEAST_POINTS and tail.largest_step <= LONGEST_STEP_S


def measure(table: np.ndarray, start: float, stop: float, period: float = 1e-6) -> tuple[dict[str, float], list[str]]:
    if table.shape[1] != 2 * len(SIGNALS):
        raise MeasurementError(f"expected {len(SIGNALS)} time and value pairs, got {table.shape[1]} columns")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time column is not strictly in order")
    for index in range(1, len(SIGNALS)):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasurementError(f"{SIGNALS[index]} has a time column of its own")
    if not (time[0] <= start - period / 2 and stop <= time[-1] + 1e-12):
        raise MeasurementError(f"the record {time[0]:.6g} to {time[-1]:.6g} s does not hold {start:.6g} to {stop:.6g} s")
    columns = {name: table[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    windows = phase_windows(start, stop, period)
    clock_check(time, columns, windows)
    figures = boosters(time, columns, windows, period, stop)
    found, notes = settling(time, columns, windows, period)
    figures.update(found)
    return figures, notes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.settling", description=__doc__)
    parser.add_argument("file", help="wrdata file of " + ", ".join(SIGNALS))
    parser.add_argument("--start", type=float, required=True, help="first phase's window start in s")
    parser.add_argument("--stop", type=float, required=True, help="end of the last phase's window in s")
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(read_wrdata(args.file), args.start, args.stop)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print_figures(figures)
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
