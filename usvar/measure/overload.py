"""Recovery of the biquad from an overload burst, and the ring-down fitted after it."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from usvar.measure import ringdown
from usvar.measure.records import MeasurementError, print_figures, read_wrdata, sample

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

# The burst must take an output past twice its full scale in its second half. Three periods
# at 2000 mVpp take V2 to about 2.4 times at every corner. Whether the stack leaves its tracks
# there belongs to the circuit and is printed as the departures, so a stack that stays
# linear is measured, not refused.
OVERDRIVE_MINIMUM = 2.0

# V1's peak at the 500 mVpp full scale. V2's full scale is the V2 that goes with it, from the
# ratio of the two outputs over the ring-down window.
FULL_SCALE_V = 0.25

# Each node's track is a cubic of its OTA's output inside full scale, fitted over the whole
# ring-down window. A track that misses its own samples by more than a quarter of the
# tolerance (rms) is not of a recovered record.
TRACK_ORDER = 3
TRACK_FIT_LIMIT = 0.25

# Samples off the fit by more than the tolerance are left out of the next one, so that a
# recovery late in the window is still timed. If more than a quarter are off, there is no track.
TRACK_KEPT = 0.75
TRACK_SAMPLES = 8
TRACK_PASSES = 10

PHASE_ENDS = (0.49e-6, 0.99e-6)


@dataclass(frozen=True)
class Track:
    """A node against its OTA's output: a cubic inside full scale, straight on along its tangent beyond."""

    coefficients: np.ndarray
    edge: float
    misfit: float

    @property
    def rest(self) -> float:
        return float(self.coefficients[0])

    def __call__(self, output) -> np.ndarray:
        scaled = np.asarray(output, dtype=float) / self.edge
        inner = np.clip(scaled, -1.0, 1.0)
        polynomial = np.polynomial.polynomial
        slope = polynomial.polyval(inner, polynomial.polyder(self.coefficients))
        return polynomial.polyval(inner, self.coefficients) + slope * (scaled - inner)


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


def full_scale(v1, v2) -> dict[str, float]:
    """Full-scale peak of each output, V2's from its ratio to V1 over the samples given."""
    v1 = np.asarray(v1, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    level = float(np.sqrt(np.mean(v1**2)))
    if not level > 0:
        raise MeasurementError("V1 is flat over the ring-down window, so the outputs have no ratio")
    return {"v1": FULL_SCALE_V, "v2": FULL_SCALE_V * float(np.sqrt(np.mean(v2**2))) / level}


def track_fit(node, output, window, edge: float, allowed: float, start=None) -> Track:
    """The node's track over the window, from its samples with the output inside full scale.

    The first fit is a straight line over the samples in `start`, the whole window if none.
    """
    node = np.asarray(node, dtype=float)
    output = np.asarray(output, dtype=float)
    inside = np.asarray(window, dtype=bool) & (np.abs(output) <= edge)
    first = inside if start is None else inside & np.asarray(start, dtype=bool)
    if inside.sum() < TRACK_SAMPLES:
        raise MeasurementError(f"the ring-down window holds {inside.sum()} samples inside full scale, "
                               f"fewer than the {TRACK_SAMPLES} that a track needs")
    if not (output[inside].min() <= -edge / 2 and output[inside].max() >= edge / 2):
        raise MeasurementError("the output does not swing through full scale in the ring-down window")
    scaled = output / edge
    polynomial = np.polynomial.polynomial

    # A straight line over the second half of the window comes first, because a cluster of
    # samples off the track, as a late recovery leaves, would bend a cubic towards itself.
    # Then cubics without the samples off the last fit, until the samples kept stay the same.
    if first.sum() < 2 or np.ptp(output[first]) == 0:
        raise MeasurementError("the output does not swing inside full scale in the second half of the window")
    kept = first
    for fit in range(TRACK_PASSES):
        coefficients = polynomial.polyfit(scaled[kept], node[kept], 1 if fit == 0 else TRACK_ORDER)
        deviation = node - polynomial.polyval(scaled, coefficients)
        fitted, kept = kept, inside & (np.abs(deviation) <= allowed)
        if kept.sum() < max(TRACK_SAMPLES, TRACK_KEPT * inside.sum()):
            raise MeasurementError(f"{kept.sum()} of the {inside.sum()} samples inside full scale lie within "
                                   f"{1e3 * allowed:g} mV of a track, so the node follows none")
        if fit > 0 and np.array_equal(kept, fitted):
            break
    else:
        raise MeasurementError(f"the track of a node did not settle in {TRACK_PASSES} fits")
    misfit = float(np.sqrt(np.mean(deviation[kept] ** 2)))
    return Track(coefficients, edge, misfit)


def extrapolated(fit: ringdown.Ringdown, index) -> np.ndarray:
    """The fitted damped sine at sample indices counted from the fit's first sample."""
    index = np.asarray(index, dtype=float)
    return fit.amplitude * fit.radius**index * np.cos(fit.angle * index + fit.phase) + fit.offset


def read_columns(table: np.ndarray, stop: float) -> dict[str, np.ndarray]:
    if table.shape[1] != 2 * len(SIGNALS):
        raise MeasurementError(f"expected {len(SIGNALS)} time and value pairs, got {table.shape[1]} columns")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time column is not in order")
    if stop > time[-1] + 1e-12:
        raise MeasurementError(f"the record ends at {time[-1]:.6g} s, before the stop at {stop:.6g} s")
    columns = {name: table[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    columns["time"] = time
    return columns


def phase_instants(stop: float, period: float) -> tuple[np.ndarray, np.ndarray]:
    """Ends of both phases up to the stop in time order, and which of them end phase 2."""
    instants = np.sort(np.concatenate([offset + period * np.arange(int(stop / period) + 1) for offset in PHASE_ENDS]))
    instants = instants[instants <= stop]
    return instants, np.isclose(np.mod(instants, period), PHASE_ENDS[1], rtol=0, atol=1e-3 * period)


def node_tracks(columns, instants, phases, window) -> tuple[dict, dict, dict]:
    """Each node and its output at the phase ends, and its track in each phase."""
    if not np.any(window):
        raise MeasurementError("no end of a phase lies in the ring-down window")
    sampled = {name: np.interp(instants, columns["time"], columns[name]) for name in SIGNALS}
    late = window & (instants >= (instants[window][0] + instants[-1]) / 2)
    edges = full_scale(sampled["v1"][window], sampled["v2"][window])
    tracks = {}
    for name, driver in DRIVER.items():
        for phase in range(2):
            own = phases == bool(phase)
            tracks[name, phase] = track_fit(sampled[name][own], sampled[driver][own], window[own], edges[driver],
                                            tolerance(name), late[own])
    return sampled, edges, tracks


class Unrecovered(MeasurementError):
    """The record ends with the biquad not recovered. The figures measured so far go with it."""

    def __init__(self, message: str, figures: dict[str, float]):
        super().__init__(message)
        self.figures = figures


def recovery(table: np.ndarray, burst_end: float, fit_start: float, stop: float,
             period: float = 1e-6) -> dict[str, float]:
    if not 0 < burst_end < fit_start < stop:
        raise MeasurementError("burst end, fit start and stop must be in that order after time zero")
    columns = read_columns(table, stop)
    time = columns["time"]

    # V1 on its linear ring-down, held in phase 1
    offset = PHASE_ENDS[0]
    v1 = sample(time, columns["v1"], period, 0.0, offset, stop)
    held = offset + period * np.arange(v1.size)
    window = held >= fit_start
    fit = ringdown.fit(v1[window], 1 / period)
    model = extrapolated(fit, np.arange(v1.size) - np.flatnonzero(window)[0])
    linear = recovered_at(held, v1 - model, LINEAR_TOLERANCE_V, burst_end)

    # fold nodes and booster outputs at the end of each phase
    instants, phases = phase_instants(stop, period)
    window = instants >= fit_start
    sampled, edges, tracks = node_tracks(columns, instants, phases, window)

    times = {"fold": [], "boost": []}
    departure = {"fold": 0.0, "boost": 0.0}
    during = (instants >= burst_end / 2) & (instants < burst_end)
    for name, driver in DRIVER.items():
        deviation = np.empty_like(instants)
        for phase in range(2):
            own = phases == bool(phase)
            track = tracks[name, phase]
            if track.misfit > TRACK_FIT_LIMIT * tolerance(name):
                raise MeasurementError(
                    f"{name} misses its track inside full scale by {1e3 * track.misfit:.3g} mV rms over the "
                    "ring-down window, so it has not recovered")
            deviation[own] = sampled[name][own] - track(sampled[driver][own])
        group = "fold" if name.startswith("fold") else "boost"
        departure[group] = max(departure[group], float(np.max(np.abs(deviation[during]))))

        # Beyond full scale the stack leaves its track with no burst before it, so a node is
        # judged only where its output is inside full scale.
        judged = (instants >= burst_end) & (np.abs(sampled[driver]) <= edges[driver])
        if judged.sum() < 2:
            raise MeasurementError(f"{driver} is inside full scale at fewer than two ends of a phase after the burst")
        instant = recovered_at(instants[judged], deviation[judged], tolerance(name), float(instants[judged][0]))
        if instant is None:
            raise MeasurementError(f"{name} is still off its track at the end of the record")
        times[group].append(instant)

    # A node latched from the burst to the end would pass as its own track, so each rest is
    # held to the bias, and the two sides of each booster to each other.
    for stage in ("1", "2"):
        reference = float(np.mean(sampled[f"vcn{stage}"][window]))
        for phase in range(2):
            for side in "pn":
                value = tracks[f"fold{stage}{side}", phase].rest
                if not abs(value - reference) <= REST_TOLERANCE_V:
                    raise MeasurementError(
                        f"fold{stage}{side} rests at {value:.4g} V, {1e3 * (value - reference):.3g} mV from VCN "
                        f"(at most {1e3 * REST_TOLERANCE_V:g} mV), so OTA{stage} is not at its operating point")
            mismatch = tracks[f"boost{stage}p", phase].rest - tracks[f"boost{stage}n", phase].rest
            if not abs(mismatch) <= BOOST_TOLERANCE_V:
                raise MeasurementError(
                    f"the booster outputs of OTA{stage} rest {1e3 * mismatch:.3g} mV apart "
                    f"(at most {1e3 * BOOST_TOLERANCE_V:g} mV), so one side is not at its operating point")

    # first end of a phase with every fold node near its VCN, which a latched start is not
    near = np.ones_like(instants, dtype=bool)
    for stage in ("1", "2"):
        for side in "pn":
            near &= np.abs(sampled[f"fold{stage}{side}"] - sampled[f"vcn{stage}"]) <= REST_TOLERANCE_V
    started = np.flatnonzero(near & (instants < burst_end))
    if started.size == 0:
        raise MeasurementError("the fold nodes never came within "
                               f"{1e3 * REST_TOLERANCE_V:g} mV of VCN before the burst ended")

    # The burst is held to overdriving the biquad in its second half, after the start has settled.
    overdrive = max(float(np.max(np.abs(sampled[output][during]))) / edges[output] for output in ("v1", "v2"))
    if not overdrive >= OVERDRIVE_MINIMUM:
        raise MeasurementError(f"the outputs reached {overdrive:.3g} times their full scale in the second half of "
                               f"the burst, under {OVERDRIVE_MINIMUM:g}, so the burst did not overload the biquad")

    figures = {
        "fold_us": 1e6 * (max(times["fold"]) - burst_end),
        "boost_us": 1e6 * (max(times["boost"]) - burst_end),
        "start_us": 1e6 * instants[started[0]],
        "overdrive": overdrive,
        "fold_departure_mv": 1e3 * departure["fold"],
        "boost_departure_mv": 1e3 * departure["boost"],
        "v2_full_scale_mv": 1e3 * edges["v2"],
    }
    if linear is None:
        raise Unrecovered("V1 is still off its linear ring-down at the end of the record", figures)
    latest = max(linear, *times["fold"], *times["boost"])
    figures = {"recovery_us": 1e6 * (latest - burst_end), "linear_us": 1e6 * (linear - burst_end), **figures}

    # A recovery later than the fit's start is fitted again from the recovery on, so that
    # f0 and Q stand beside the late figure.
    if latest > fit_start:
        later = held >= latest
        try:
            fit = ringdown.fit(v1[later], 1 / period)
        except MeasurementError as error:
            raise Unrecovered(f"the ring-down after the late recovery cannot be fitted: {error}", figures) from None
        figures.update({"late": 1.0, "late_fit_us": 1e6 * (float(held[later][0]) - burst_end)})
    figures.update({"f0_khz": fit.f0 / 1e3, "q": fit.q, "fit_residual": fit.residual})
    return figures


def linearity(table: np.ndarray, fit_start: float, stop: float, period: float = 1e-6) -> dict[str, float]:
    """How far each fold node and booster output is off its track over the ring-down window.

    The same tracks as the recovery takes, with the worst phase of each node. Inside full
    scale the misfit and the largest deviation are what the recovery criterion holds; beyond
    it the largest deviation is the stack's own curvature, which the criterion does not judge.
    A record with no burst at the same output level tells whether the deviations are left
    over from the burst or belong to that level.
    """
    if not 0 < fit_start < stop:
        raise MeasurementError("fit start and stop must be in that order after time zero")
    columns = read_columns(table, stop)
    instants, phases = phase_instants(stop, period)
    window = instants >= fit_start
    sampled, edges, tracks = node_tracks(columns, instants, phases, window)

    figures = {}
    inside = (columns["time"] >= fit_start) & (columns["time"] <= stop)
    for output in ("v1", "v2"):
        figures[f"{output}_window_mvpp"] = 1e3 * float(np.ptp(columns[output][inside]))
    figures["v2_full_scale_mv"] = 1e3 * edges["v2"]
    misfit_ratio = track_ratio = 0.0
    for name, driver in DRIVER.items():
        misfit = within = beyond = 0.0
        for phase in range(2):
            own = window & (phases == bool(phase))
            track = tracks[name, phase]
            deviation = np.abs(sampled[name][own] - track(sampled[driver][own]))
            judged = np.abs(sampled[driver][own]) <= edges[driver]
            misfit = max(misfit, track.misfit)
            within = max(within, float(np.max(deviation[judged])))
            beyond = max(beyond, float(np.max(deviation[~judged], initial=0.0)))
        figures[f"misfit_{name}_mv"] = 1e3 * misfit
        figures[f"within_{name}_mv"] = 1e3 * within
        figures[f"beyond_{name}_mv"] = 1e3 * beyond
        misfit_ratio = max(misfit_ratio, misfit / (TRACK_FIT_LIMIT * tolerance(name)))
        track_ratio = max(track_ratio, within / tolerance(name))
    figures["misfit_ratio"] = misfit_ratio
    figures["track_ratio"] = track_ratio
    return figures


def linearity_main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.overload linearity", description=linearity.__doc__)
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
    if figures["misfit_ratio"] > 1 or figures["track_ratio"] > 1:
        print("note: a node is further off its track inside full scale than the recovery criterion allows")
    return 0


# Column order of the wrdata file of a latched start
RAIL_SIGNALS = ("outp", "outn", "lpp", "lpn", "x1p", "x1n", "x2p", "x2n", "cmc1", "cmc2", "vcmo", "vcmi", "vdd")

# Nets that each latched start sets, and the rail at which it sets them
RAIL_STARTS = {
    "top": {"outp": "vdd", "outn": "vdd", "lpp": "vdd", "lpn": "vdd"},
    "bottom": {"outp": "vss", "outn": "vss", "lpp": "vss", "lpn": "vss", "x1p": "vss", "x1n": "vss",
               "x2p": "vss", "x2n": "vss", "cmc1": "vdd", "cmc2": "vdd"},
}

# Overload bound of the project's own recovery row, beside which a railed start is noted, and
# the datasheet's railed-start bound, which it must meet
RECOVERY_BOUND_US = 8.7
RAIL_BOUND_US = 20.0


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
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.overload rail", description=rail_exit.__doc__)
    parser.add_argument("file", help="wrdata file of " + ", ".join(RAIL_SIGNALS))
    parser.add_argument("--rail", choices=sorted(RAIL_STARTS), required=True, help="rail of the latched start")
    parser.add_argument("--stop", type=float, required=True, help="end of the record in s")
    parser.add_argument("--period", type=float, default=1e-6, help="clock period in s")
    parser.add_argument("--bound-us", type=float, default=RAIL_BOUND_US, help="latest return of the common modes in us")
    args = parser.parse_args(argv)
    try:
        figures = rail_exit(read_wrdata(args.file), args.rail, args.stop, args.period)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print_figures(figures)
    if figures["rail_us"] > args.bound_us:
        print(f"error: the common modes left the railed start {figures['rail_us']:.4g} us after it, "
              f"later than the {args.bound_us:g} us bound", file=sys.stderr)
        return 2
    if figures["rail_us"] > RECOVERY_BOUND_US:
        print(f"note: the common modes left the railed start {figures['rail_us']:.4g} us after it, "
              f"later than the {RECOVERY_BOUND_US:g} us overload bound")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.measure.overload", description=__doc__)
    parser.add_argument("file", help="wrdata file of " + ", ".join(SIGNALS))
    parser.add_argument("--burst-end", type=float, required=True, help="end of the burst in s")
    parser.add_argument("--fit-start", type=float, required=True, help="start of the ring-down fit in s")
    parser.add_argument("--stop", type=float, required=True, help="end of the record in s")
    parser.add_argument("--period", type=float, default=1e-6, help="clock period in s")
    args = parser.parse_args(argv)
    try:
        figures = recovery(read_wrdata(args.file), args.burst_end, args.fit_start, args.stop, args.period)
    except Unrecovered as error:
        print_figures(error.figures)
        print(f"error: {error}", file=sys.stderr)
        return 2
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # A late recovery passes here with its figure, which the recovery row then holds to its bound.
    late = figures.pop("late", 0.0)
    print_figures(figures)
    if figures["fold_departure_mv"] <= 1e3 * FOLD_TOLERANCE_V and figures["boost_departure_mv"] <= 1e3 * BOOST_TOLERANCE_V:
        print("note: no fold node or booster output left its tolerance in the burst, so the stack stayed on its tracks")
    if late:
        print(f"note: the biquad recovered {figures['recovery_us']:.4g} us after the burst, after the ring-down "
              f"window began at {1e6 * (args.fit_start - args.burst_end):.4g} us, so f0 and Q are fitted from "
              f"{figures['late_fit_us']:.4g} us on")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["rail"]:
        raise SystemExit(rail_main(sys.argv[2:]))
    if sys.argv[1:2] == ["linearity"]:
        raise SystemExit(linearity_main(sys.argv[2:]))
    raise SystemExit(main())
