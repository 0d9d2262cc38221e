"""Supply rejection against the ripple's frequency, the psr deck on the macro from 10 to 1036.6 kHz, mismatch samples 1 and 2."""

import argparse
import cmath
import math
import sys
from pathlib import Path

from usvar.design import model, supply_curve
from usvar.measure import ripple
from usvar.measure.records import MeasurementError
from usvar.reports import plots, variant

NAME = "psr_curve"
DECK = Path("benches/psr.sp")
FOLDER = Path("build/records") / NAME
PLOT = Path("doc") / f"{NAME}.png"
FREQUENCIES = (10e3, 36.6e3, 100e3, 250e3, 963.4e3, 1036.6e3)
CORNERS = ("typical", "slow_cold")
SAMPLES = 2
F0 = 36.6e3
RIPPLE_MVPP = 20.0
HEADER = ["frequency_hz", "read_hz", "run", "source", "spur_mvpp", "rejection_db", "error_mvpp", "phase_deg",
          "cpu_s", "status"]

# the deck's means, taken over whole ripple periods after the first
LEVELS = (("vdd", "vdd_ip"), ("vcmo", "vcmo"), ("vcmi", "vcmi"))
LEVELS_DRAWN = "from=27.322u to=81.967u"
FIGURES = ("spur_mvpp", "spur_fitted_mvpp", "rejection_db", "tone_error_mvpp", "phase_deg", "spur_resolved",
           "read_khz", "cpu_s")


def spice_frequency(frequency: float) -> str:
    return f"{frequency / 1e3:g}k"


def bench_name(frequency: float) -> str:
    return f"psr_at_{round(frequency)}"


def deck(frequency: float) -> tuple[str, list[str]]:
    """The psr deck with the ripple at frequency, and the lines that its run must hold."""
    found = ripple.image(frequency)
    span = ripple.window(found)
    tone = spice_frequency(frequency)

    # The first ripple period's kick brings the resonant build-up at f0 to its steady spur. Off f0
    # the ripple starts at its own level and the build-up rings out with the fitted mode.
    kick = "3.71" if frequency == F0 else "1"
    record_us = round(span.record * 1e6, 3)
    periods = math.floor(span.record * frequency * (1 + 1e-9))
    levels = f"from={1e6 / frequency:.3f}u to={1e6 * periods / frequency:.3f}u"
    lines = {
        ".param kick=3.71": f".param kick={kick}",
        "vsupply supply_trim 0 sin({vdd} {kick*ripple/2} 36.6k 0)": f"vsupply supply_trim 0 sin({{vdd}} {{kick*ripple/2}} {tone} 0)",
        "vtrim supply supply_trim sin(0 {-(kick-1)*ripple/2} 36.6k {1/36.6k})":
            f"vtrim supply supply_trim sin(0 {{-(kick-1)*ripple/2}} {tone} {{1/{tone}}})",
        ".tran 0.1u 90u 0 25n": f".tran 0.1u {record_us:g}u 0 25n",
        **{f"meas tran {name}_mean avg v({node}) {LEVELS_DRAWN}": f"meas tran {name}_mean avg v({node}) {levels}"
           for name, node in LEVELS},
        "wrdata v1.txt v1": "wrdata v1.txt v1\nwrdata vdd.txt v(vdd_ip)",
    }
    text = DECK.read_text()
    for drawn, patch in lines.items():
        text = variant.patched(text, drawn + "\n", patch + "\n")
    return text, [line for patch in lines.values() for line in patch.splitlines()]


def bench(frequency: float) -> dict:
    return {"name": bench_name(frequency), "deck": str(FOLDER / f"{bench_name(frequency)}.sp"),
            "post": f"python3 -m usvar.measure.ripple --freq {frequency:g} --ripple-mvpp {RIPPLE_MVPP:g}", "minutes": 30}


def read_run(run: Path, patch: list[str]) -> dict[str, float]:
    """The post's figures of one run, which must hold its patch; a run that stopped raises."""
    missing = [line for line in patch if not variant.holds(run, line)]
    if missing:
        raise MeasurementError(f"{run}/run.sp lacks its patched line {missing[0]!r}")
    if not (run / "post.log").is_file():
        log = run / "run.log"
        stops = [line.strip() for line in (log.read_text().splitlines() if log.is_file() else [])
                 if "too small" in line or "aborted" in line]
        raise MeasurementError("ngspice stopped: " + (stops[0] if stops else f"no post.log and no reason in {log}"))
    found = variant.figures(run)
    absent = [name for name in FIGURES if name not in found]
    if absent:
        raise MeasurementError(f"{run}/post.log holds no {', '.join(absent)}")
    return found


def row_text(frequency: float, run: str, found: dict | None, status: str) -> str:
    if found is None:
        return " ".join([f"{frequency:.0f}", f"{ripple.image(frequency).read:.0f}", run, "transistors", *["-"] * 5, status])
    numbers = [f"{found['spur_mvpp']:.5g}", f"{found['rejection_db']:.2f}", f"{found['tone_error_mvpp']:.3g}",
               f"{found['phase_deg']:.1f}", f"{found['cpu_s']:.1f}"]
    return " ".join([f"{frequency:.0f}", f"{1e3 * found['read_khz']:.0f}", run, "transistors", *numbers, status])


def phasor(found: dict[str, float]) -> complex:
    """V1's fitted tone in V peak at its phase over the ripple's."""
    return cmath.rect(found["spur_fitted_mvpp"] / 2e3, math.radians(found["phase_deg"]))


def model_part(split_file: Path, found: dict) -> tuple[list[str], list[str], list[str]]:
    """The model's rows below the transistors for one path split, its check at 10 kHz, and what failed."""
    split = supply_curve.read_split(split_file)
    run = f"{split.corner}_sample_{split.sample}" if split.sample else split.corner
    if split.ripple_mvpp != RIPPLE_MVPP:
        raise MeasurementError(f"{split_file} holds paths for {split.ripple_mvpp:g} mVpp of ripple, not {RIPPLE_MVPP:g}")
    lowest, at_f0 = found.get((supply_curve.FREQUENCIES[-1], run)), found.get((F0, run))
    if lowest is None or at_f0 is None:
        raise MeasurementError(f"the model's check needs the transistors' {run} at 10 and 36.6 kHz in this record")

    status, folder = variant.simulate(variant.CONFIG, "model", split.corner, 0)
    if status:
        raise MeasurementError(f"the model bench at {split.corner} exited with {status}")
    parameters = model.read_parameters(folder / split.corner / "parameters.toml")

    lines = []
    for frequency, tone in zip(supply_curve.FREQUENCIES, supply_curve.spur(parameters, split, supply_curve.FREQUENCIES)):
        mvpp = 2e3 * abs(tone)
        lines.append(" ".join([f"{frequency:.0f}", f"{frequency:.0f}", run, "model", f"{mvpp:.5g}",
                               f"{20 * math.log10(RIPPLE_MVPP / mvpp):.2f}", "-", f"{math.degrees(cmath.phase(tone)):.1f}",
                               "-", "ok"]))
    check = supply_curve.agreement(parameters, split, supply_curve.FREQUENCIES[-1], phasor(lowest),
                                   lowest["tone_error_mvpp"] / 2e3, phasor(at_f0))
    left = abs(phasor(at_f0) - sum(entry.phasor for entry in split.paths))
    words = (f"model at 10 kHz, {run}: {2e3 * check.model:.4g} mVpp against the transistors' "
             f"{2e3 * check.transistors:.4g}, which must lie within {2e3 * check.bound:.3g} mVpp (the paths leave "
             f"{2e3 * left:.3g} mVpp of the transistors' spur at f0)")
    notes = [f"{words}; paths from {split_file}, model parameters from the model bench at {split.corner}"]
    return lines, notes, [] if check.holds else [words]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"records/{NAME}.py", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--frequencies", nargs="+", type=float, default=list(FREQUENCIES), metavar="HZ")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="mismatch samples from the first, 2 or more, or 0 for none (signoff sim takes no 1)")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time")
    parser.add_argument("--paths", nargs="+", type=Path, default=[], metavar="FILE",
                        help="the spur's paths at f0 for one corner and sample each, which the model takes below 10 kHz")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    if args.samples == 1 or args.samples < 0:
        parser.error("--samples must be 0, or 2 or more")

    try:
        commit = variant.commit()
        patches = {}
        for frequency in args.frequencies:
            text, patches[frequency] = deck(frequency)
            FOLDER.mkdir(parents=True, exist_ok=True)
            (FOLDER / f"{bench_name(frequency)}.sp").write_text(text)
        config = variant.configuration(FOLDER / f"{NAME}.toml", [bench(frequency) for frequency in args.frequencies])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # every corner of a bench in one call, since each call empties its bench's folder
    lines, failures, rejections, found_runs, band, cpu = [], [], {}, {}, [], 0.0
    for frequency in args.frequencies:
        where = f"{spice_frequency(frequency)}Hz"
        status, folder = variant.simulate(config, bench_name(frequency), ",".join(args.corners), args.samples,
                                          jobs=args.jobs)
        stopped = False
        for corner in args.corners:
            try:
                runs = variant.runs(folder, corner, args.samples)
            except MeasurementError as error:
                failures.append(f"{where} at {corner}: {error}")
                lines.append(row_text(frequency, corner, None, "stopped"))
                stopped = True
                continue
            for run in runs:
                try:
                    found = read_run(run, patches[frequency])
                except MeasurementError as error:
                    failures.append(f"{where}, {run.name}: the run stopped or was refused: {error}")
                    lines.append(row_text(frequency, run.name, None, "stopped"))
                    stopped = True
                    continue
                cpu += found["cpu_s"]
                found_runs[(frequency, run.name)] = found
                if found.get("band_harmonics", 0) > 0:
                    band.append(f"{where}, {run.name} {found['band_harmonic_mvpp']:.3g} mVpp")
                rejections[f"{where}, {run.name}"] = found["rejection_db"]
                resolved = found["spur_resolved"] == 1
                if not resolved:
                    failures.append(f"{where}, {run.name}: the spur is not resolved from the decaying mode, "
                                    f"{found['spur_mvpp']:.4g} mVpp is the bound that the fit allows")
                lines.append(row_text(frequency, run.name, found, "ok" if resolved else "unresolved"))
        if status and not stopped:
            failures.append(f"{where}: signoff sim exited with {status}")

    # the z-domain model below the transistors, from each split's phasors at f0
    notes = []
    for split_file in args.paths:
        try:
            modelled, said, missed = model_part(split_file, found_runs)
        except MeasurementError as error:
            failures.append(f"the model from {split_file}: {error}")
            continue
        lines += modelled
        notes += said
        failures += missed
    if not args.paths:
        notes.append("the z-domain model below 10 kHz was not run: no path split was given (--paths)")

    samples = (f"mismatch samples 1 {'and' if args.samples == 2 else 'to'} {args.samples}" if args.samples
               else "no mismatch")
    header = [
        f"Recorded by make record-{NAME} (commit {commit}), {variant.VIEW}, {samples}",
        f"benches/psr.sp with its ripple of {RIPPLE_MVPP:g} mVpp on VDD at each frequency (VCMO carries half through "
        "the fixture's divider), the supply's first-period kick of 3.71 at f0 alone, and the record long enough for "
        f"{ripple.LEAST_PERIODS:g} periods of the tone that V1 is read at",
        "V1 once a period at the end of phase 1 from 29 us, its tone at the ripple's frequency or where the clock "
        f"folds it, fitted with its harmonics up to {ripple.HARMONIC_REACH:g} f0 (at least {ripple.HARMONICS}) and the "
        "decaying mode; spur and its standard error in mVpp, rejection 20 log10(20 mVpp / spur), phase of V1's samples "
        "over the ripple's in degrees",
        f"CPU of the runs {cpu:.0f} s",
    ]
    if rejections:
        where, value = ripple.least(rejections)
        header.append(f"least rejection {value:.2f} dB, {where}")
    if band:
        header.append("largest harmonic of the ripple inside 30 to 44 kHz: " + ", ".join(band))
    header += notes
    header += [f"failed: {message}" for message in failures]
    header.append(f"{PLOT} is drawn from this table by python3 -m usvar.reports.plots --psr-curve")
    path = variant.write(NAME, header, [" ".join(HEADER), *lines])
    print(path.read_text(), end="")
    try:
        plots.psr_curve_plot(path, variant.CONFIG.parent / "usvar.limits.toml", PLOT)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
