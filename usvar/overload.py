"""Recovery of the biquad from an overload burst, and the ring-down fitted after it."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from usvar import ringdown
from usvar.records import MeasurementError, print_figures, read_wrdata, sample

# Column order of the deck's wrdata file, each with the output that drives it
SIGNALS = ("v1", "v2", "fold1p", "fold1n", "boost1p", "boost1n", "fold2p", "fold2n", "boost2p", "boost2n",
           "vcn1", "vcn2")
DRIVER = {"fold1p": "v1", "fold1n": "v1", "boost1p": "v1", "boost1n": "v1",
          "fold2p": "v2", "fold2n": "v2", "boost2p": "v2", "boost2n": "v2"}

# tolerances, derived in the note on the overload bench
FOLD_TOLERANCE_V = 0.005
BOOST_TOLERANCE_V = 0.020
REST_TOLERANCE_V = 0.020
LINEAR_TOLERANCE_V = 0.25 * 10 ** (-55 / 20)

# The rest of each node is fitted over the second half of the ring-down window, so that a
# recovery late in the first half is still measured. A rest fit that misses its own window
# by more than a quarter of the tolerance is not of a linear record.
REST_FIT_LIMIT = 0.25

PHASE_ENDS = (0.49e-6, 0.99e-6)


@dataclass(frozen=True)
class Rest:
    value: float
    slope: float
    misfit: float


def tolerance(name: str) -> float:
    if name.startswith("fold"):
        return FOLD_TOLERANCE_V
    if name.startswith("boost"):
        return BOOST_TOLERANCE_V
    raise MeasurementError(f"no tolerance is known for {name}")


def recovered_at(instants, deviations, window: float, since: float) -> float | None:
    """First instant from `since` on after which every deviation stays inside the window.

    None when the last instant is still outside, so the record ends unrecovered.
    """
    instants = np.asarray(instants, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    if instants.ndim != 1 or deviations.shape != instants.shape or instants.size < 2:
        raise MeasurementError("recovery needs one deviation at each instant")
    if not np.all(np.isfinite(deviations)):
        raise MeasurementError("recovery record contains non-finite values")
    if not since <= instants[-1]:
        raise MeasurementError(f"the record ends at {instants[-1]:.6g} s, before {since:.6g} s")
    after = instants >= since
    outside = np.flatnonzero(after & (np.abs(deviations) > window))
    if outside.size == 0:
        return float(since)
    last = outside[-1]
    if last + 1 == instants.size:
        return None
    return float(instants[last + 1])


def rest_fit(node, output, window) -> Rest:
    """Node value at zero differential output, from its linear track of that output over the window."""
    node = np.asarray(node, dtype=float)
    output = np.asarray(output, dtype=float)
    window = np.asarray(window, dtype=bool)
    if window.sum() < 3:
        raise MeasurementError("the rest fit needs at least three samples in its window")
    basis = np.column_stack([np.ones(window.sum()), output[window]])
    (value, slope), *_ = np.linalg.lstsq(basis, node[window], rcond=None)
    misfit = float(np.sqrt(np.mean((node[window] - value - slope * output[window]) ** 2)))
    return Rest(float(value), float(slope), misfit)


def extrapolated(fit: ringdown.Ringdown, index) -> np.ndarray:
    """The fitted damped sine at sample indices counted from the fit's first sample."""
    index = np.asarray(index, dtype=float)
    return fit.amplitude * fit.radius**index * np.cos(fit.angle * index + fit.phase) + fit.offset


def recovery(table: np.ndarray, burst_end: float, fit_start: float, stop: float,
             period: float = 1e-6) -> dict[str, float]:
    if table.shape[1] != 2 * len(SIGNALS):
        raise MeasurementError(f"expected {len(SIGNALS)} time and value pairs, got {table.shape[1]} columns")
    if not 0 < burst_end < fit_start < stop:
        raise MeasurementError("burst end, fit start and stop must be in that order after time zero")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time column is not in order")
    if stop > time[-1] + 1e-12:
        raise MeasurementError(f"the record ends at {time[-1]:.6g} s, before the stop at {stop:.6g} s")
    columns = {name: table[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}

    # V1 on its linear ring-down, held in phase 1
    offset = PHASE_ENDS[0]
    v1 = sample(time, columns["v1"], period, 0.0, offset, stop)
    instants = offset + period * np.arange(v1.size)
    window = instants >= fit_start
    fit = ringdown.fit(v1[window], 1 / period)
    model = extrapolated(fit, np.arange(v1.size) - np.flatnonzero(window)[0])
    linear = recovered_at(instants, v1 - model, LINEAR_TOLERANCE_V, burst_end)

    # fold nodes and booster outputs at the end of each phase, the two phases in time order
    instants = np.sort(np.concatenate([offset + period * np.arange(v1.size + 1) for offset in PHASE_ENDS]))
    instants = instants[instants <= stop]
    phases = np.isclose(np.mod(instants, period), PHASE_ENDS[1], rtol=0, atol=1e-3 * period)

    def phase_samples(name: str) -> np.ndarray:
        return np.interp(instants, time, columns[name])

    rests, times = {}, {"fold": [], "boost": []}
    departure = {"fold": 0.0, "boost": 0.0}
    window = instants >= (fit_start + stop) / 2
    for name, driver in DRIVER.items():
        node, output = phase_samples(name), phase_samples(driver)
        deviation = np.empty_like(node)
        for phase, offset in enumerate(PHASE_ENDS):
            own = phases == bool(phase)
            rest = rest_fit(node[own], output[own], window[own])
            if rest.misfit > REST_FIT_LIMIT * tolerance(name):
                raise MeasurementError(
                    f"{name} does not track its output linearly at the end of the record "
                    f"({1e3 * rest.misfit:.3g} mV rms), so it has not recovered")
            rests[name, offset] = rest.value
            deviation[own] = node[own] - rest.value - rest.slope * output[own]
        group = "fold" if name.startswith("fold") else "boost"
        during = (instants >= burst_end / 2) & (instants < burst_end)
        departure[group] = max(departure[group], float(np.max(np.abs(deviation[during]))))
        instant = recovered_at(instants, deviation, tolerance(name), burst_end)
        if instant is None:
            raise MeasurementError(f"{name} is still off its rest at the end of the record")
        times[group].append(instant)

    # A node latched from the burst to the end would pass as its own rest, so each rest is
    # held to the bias, and the two sides of each booster to each other.
    for stage in ("1", "2"):
        reference = float(np.mean(phase_samples(f"vcn{stage}")[window]))
        for offset in PHASE_ENDS:
            for side in "pn":
                value = rests[f"fold{stage}{side}", offset]
                if not abs(value - reference) <= REST_TOLERANCE_V:
                    raise MeasurementError(
                        f"fold{stage}{side} rests at {value:.4g} V, {1e3 * (value - reference):.3g} mV from VCN "
                        f"(at most {1e3 * REST_TOLERANCE_V:g} mV), so OTA{stage} is not at its operating point")
            mismatch = rests[f"boost{stage}p", offset] - rests[f"boost{stage}n", offset]
            if not abs(mismatch) <= BOOST_TOLERANCE_V:
                raise MeasurementError(
                    f"the booster outputs of OTA{stage} rest {1e3 * mismatch:.3g} mV apart "
                    f"(at most {1e3 * BOOST_TOLERANCE_V:g} mV), so one side is not at its operating point")

    # first end of a phase with every fold node near its VCN, which a latched start is not
    near = np.ones_like(instants, dtype=bool)
    for stage in ("1", "2"):
        for side in "pn":
            near &= np.abs(phase_samples(f"fold{stage}{side}") - phase_samples(f"vcn{stage}")) <= REST_TOLERANCE_V
    started = np.flatnonzero(near & (instants < burst_end))
    if started.size == 0:
        raise MeasurementError("the fold nodes never came within "
                               f"{1e3 * REST_TOLERANCE_V:g} mV of VCN before the burst ended")

    # The burst is held to overloading the biquad in its second half, after the start has settled.
    if departure["fold"] <= FOLD_TOLERANCE_V and departure["boost"] <= BOOST_TOLERANCE_V:
        raise MeasurementError("no fold node or booster output left its tolerance in the second half of the burst, "
                               "so the burst did not overload the biquad")
    if linear is None:
        raise MeasurementError("V1 is still off its linear ring-down at the end of the record")

    latest = max(linear, *times["fold"], *times["boost"])
    figures = {
        "recovery_us": 1e6 * (latest - burst_end),
        "linear_us": 1e6 * (linear - burst_end),
        "fold_us": 1e6 * (max(times["fold"]) - burst_end),
        "boost_us": 1e6 * (max(times["boost"]) - burst_end),
        "start_us": 1e6 * instants[started[0]],
        "fold_departure_mv": 1e3 * departure["fold"],
        "boost_departure_mv": 1e3 * departure["boost"],
    }
    if latest > fit_start:
        figures["late"] = 1.0
        return figures
    figures.update({"f0_khz": fit.f0 / 1e3, "q": fit.q, "fit_residual": fit.residual})
    return figures


def linearity(table: np.ndarray, fit_start: float, stop: float, period: float = 1e-6) -> dict[str, float]:
    """How far each fold node and booster output is off a linear track of its own output.

    The same rest fit as the recovery takes, over the same window (the second half of the
    ring-down window), with the worst phase of each node. A record with no burst at the
    same output level tells whether a misfit is left over from the burst or belongs to
    that level.
    """
    if table.shape[1] != 2 * len(SIGNALS):
        raise MeasurementError(f"expected {len(SIGNALS)} time and value pairs, got {table.shape[1]} columns")
    if not 0 < fit_start < stop:
        raise MeasurementError("fit start and stop must be in that order after time zero")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time column is not in order")
    if stop > time[-1] + 1e-12:
        raise MeasurementError(f"the record ends at {time[-1]:.6g} s, before the stop at {stop:.6g} s")
    columns = {name: table[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    instants = np.sort(np.concatenate([offset + period * np.arange(int(stop / period) + 1) for offset in PHASE_ENDS]))
    instants = instants[instants <= stop]
    phases = np.isclose(np.mod(instants, period), PHASE_ENDS[1], rtol=0, atol=1e-3 * period)
    start = (fit_start + stop) / 2
    window = instants >= start

    figures = {}
    for output in ("v1", "v2"):
        inside = (time >= start) & (time <= stop)
        figures[f"{output}_window_mvpp"] = 1e3 * float(np.ptp(columns[output][inside]))
    worst = 0.0
    for name, driver in DRIVER.items():
        node = np.interp(instants, time, columns[name])
        output = np.interp(instants, time, columns[driver])
        misfit = max(rest_fit(node[phases == bool(phase)], output[phases == bool(phase)],
                              window[phases == bool(phase)]).misfit for phase in range(2))
        figures[f"misfit_{name}_mv"] = 1e3 * misfit
        worst = max(worst, misfit / (REST_FIT_LIMIT * tolerance(name)))
    figures["misfit_ratio"] = worst
    return figures


def linearity_main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.overload linearity", description=linearity.__doc__)
    parser.add_argument("file", help="wrdata file of " + ", ".join(SIGNALS))
    parser.add_argument("--fit-start", type=float, required=True, help="start of the ring-down window in s")
    parser.add_argument("--stop", type=float, required=True, help="end of the record in s")
    parser.add_argument("--period", type=float, default=1e-6, help="clock period in s")
    args = parser.parse_args(argv)
    try:
        figures = linearity(read_wrdata(args.file), args.fit_start, args.stop, args.period)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print_figures(figures)
    if figures["misfit_ratio"] > 1:
        print("note: a node is further off its linear track than the recovery criterion allows")
    return 0


# Column order of the wrdata file of a latched start
RAIL_SIGNALS = ("outp", "outn", "lpp", "lpn", "x1p", "x1n", "x2p", "x2n", "cmc1", "cmc2", "vcmo", "vcmi", "vdd")

# Nets that each latched start sets, and the rail at which it sets them
RAIL_STARTS = {
    "top": {"outp": "vdd", "outn": "vdd", "lpp": "vdd", "lpn": "vdd"},
    "bottom": {"outp": "vss", "outn": "vss", "lpp": "vss", "lpn": "vss", "x1p": "vss", "x1n": "vss",
               "x2p": "vss", "x2n": "vss", "cmc1": "vdd", "cmc2": "vdd"},
}

# Overload bound of the project's own recovery row, against which a latched start is held too
RECOVERY_BOUND_US = 8.7


def rail_exit(table: np.ndarray, rail: str, stop: float, period: float = 1e-6) -> dict[str, float]:
    """When a start from a railed state has left it, from the common modes at the end of each phase.

    The record's first row must hold every net of the start at its rail. Each output
    common mode is then held to VCMO and each summing-node common mode to VCMI, within
    the rest tolerance, from the instant returned to the stop. Times are from the start
    of the record.
    """
    if rail not in RAIL_STARTS:
        raise MeasurementError(f"no latched start is known at the {rail} rail")
    if table.shape[1] != 2 * len(RAIL_SIGNALS):
        raise MeasurementError(f"expected {len(RAIL_SIGNALS)} time and value pairs, got {table.shape[1]} columns")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time column is not in order")
    if not 0 < stop <= time[-1] + 1e-12:
        raise MeasurementError(f"the record ends at {time[-1]:.6g} s, before the stop at {stop:.6g} s")
    first = {name: float(table[0, 2 * index + 1]) for index, name in enumerate(RAIL_SIGNALS)}
    for name, level in RAIL_STARTS[rail].items():
        wanted = first["vdd"] if level == "vdd" else 0.0
        if not abs(first[name] - wanted) <= REST_TOLERANCE_V:
            raise MeasurementError(f"the record starts with {name} at {first[name]:.4g} V, not at {level.upper()} "
                                   f"({wanted:.4g} V), so it is not the {rail} rail's latched start")

    instants = np.sort(np.concatenate([offset + period * np.arange(int(stop / period) + 1) for offset in PHASE_ENDS]))
    instants = instants[instants <= stop]
    columns = {name: np.interp(instants, time, table[:, 2 * index + 1]) for index, name in enumerate(RAIL_SIGNALS)}

    def common(first: str, second: str, reference: str) -> np.ndarray:
        return (columns[first] + columns[second]) / 2 - columns[reference]

    groups = {
        "output": [common("outp", "outn", "vcmo"), common("lpp", "lpn", "vcmo")],
        "summing": [common("x1p", "x1n", "vcmi"), common("x2p", "x2n", "vcmi")],
    }
    figures = {}
    for group, deviations in groups.items():
        worst = np.max(np.abs(deviations), axis=0)
        instant = recovered_at(instants, worst, REST_TOLERANCE_V, float(instants[0]))
        if instant is None:
            raise MeasurementError(f"the {group} common modes are still more than {1e3 * REST_TOLERANCE_V:g} mV "
                                   "off their references at the end of the record")
        figures[f"rail_{group}_us"] = 1e6 * instant
        figures[f"rail_{group}_start_mv"] = 1e3 * float(worst[0])
    figures["rail_us"] = max(figures["rail_output_us"], figures["rail_summing_us"])
    return figures


def rail_main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.overload rail", description=rail_exit.__doc__)
    parser.add_argument("file", help="wrdata file of " + ", ".join(RAIL_SIGNALS))
    parser.add_argument("--rail", choices=sorted(RAIL_STARTS), required=True, help="rail of the latched start")
    parser.add_argument("--stop", type=float, required=True, help="end of the record in s")
    parser.add_argument("--period", type=float, default=1e-6, help="clock period in s")
    args = parser.parse_args(argv)
    try:
        figures = rail_exit(read_wrdata(args.file), args.rail, args.stop, args.period)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print_figures(figures)
    if figures["rail_us"] > RECOVERY_BOUND_US:
        print(f"note: the common modes left the railed start {figures['rail_us']:.4g} us after it, "
              f"later than the {RECOVERY_BOUND_US:g} us overload bound")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.overload", description=__doc__)
    parser.add_argument("file", help="wrdata file of " + ", ".join(SIGNALS))
    parser.add_argument("--burst-end", type=float, required=True, help="end of the burst in s")
    parser.add_argument("--fit-start", type=float, required=True, help="start of the ring-down fit in s")
    parser.add_argument("--stop", type=float, required=True, help="end of the record in s")
    parser.add_argument("--period", type=float, default=1e-6, help="clock period in s")
    args = parser.parse_args(argv)
    try:
        figures = recovery(read_wrdata(args.file), args.burst_end, args.fit_start, args.stop, args.period)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # A late recovery is printed before the failure, so that the record shows how late it was.
    late = figures.pop("late", 0.0)
    print_figures(figures)
    if late:
        print(f"error: the biquad recovered {figures['recovery_us']:.4g} us after the burst, after the "
              f"ring-down fit began at {1e6 * (args.fit_start - args.burst_end):.4g} us", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["rail"]:
        raise SystemExit(rail_main(sys.argv[2:]))
    if sys.argv[1:2] == ["linearity"]:
        raise SystemExit(linearity_main(sys.argv[2:]))
    raise SystemExit(main())
