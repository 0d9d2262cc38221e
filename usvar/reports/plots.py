"""Datasheet plots from the ring-down, carrier and psr records of a sign-off run."""

import argparse
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from usvar.measure import ringdown, tones
from usvar.measure.records import MeasurementError, post_figures, read_wrdata, sample, signal

PERIOD = 1e-6
OFFSET = 0.49e-6
SPUR_ROWS = ("supply_spur", "supply_spur_stretch")
THD_ROW_DB = -55.0
THD_LEVEL_HEADER = ["level_mvpp", "input_check", "output_mvpp", "thd_db", "cpu_s", "status"]
INPUT_CHECKS = {"whole": "input checked over the whole record", "after_first_period": "input checked after the first period"}


def held_samples(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    held = sample(time, values, PERIOD, start, OFFSET, stop)
    return start + OFFSET + PERIOD * np.arange(len(held)), held


def ringdown_plot(record: Path, out: Path, start: float, stop: float, title: str) -> None:
    import matplotlib.pyplot as plt

    time, values = signal(read_wrdata(record), 1)
    instants, held = held_samples(time, values, start, stop)
    fit = ringdown.fit(held, 1 / PERIOD)
    envelope = fit.amplitude * fit.radius ** np.arange(len(held))

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time * 1e6, values * 1e3, color="0.75", linewidth=0.6, label="V1")
    axes.plot(instants * 1e6, held * 1e3, ".", markersize=2, label="held samples")
    axes.plot(instants * 1e6, (fit.offset + envelope) * 1e3, "k--", linewidth=0.8,
              label=f"fit: f0 = {fit.f0 / 1e3:.3f} kHz, Q = {fit.q:.3f}")
    axes.plot(instants * 1e6, (fit.offset - envelope) * 1e3, "k--", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V1, differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def tones_plot(record: Path, out: Path, start: float, stop: float, frequency: float, harmonics: int,
               title: str, minimum_periods: float = tones.MINIMUM_PERIODS, floor: float = 0.0) -> None:
    """V1 with its fit of steady tones and the decaying mode, and the misfit below."""
    import matplotlib.pyplot as plt

    time, values = signal(read_wrdata(record), 1)
    instants, held = held_samples(time, values, start, stop)
    fit = tones.fit(held, 1 / PERIOD, frequency, harmonics, floor=floor, minimum_periods=minimum_periods)
    index = np.arange(len(held))
    steady, mode = fit.steady(index), fit.mode(index)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    upper.plot(time * 1e6, values * 1e3, color="0.75", linewidth=0.6, label="V1")
    upper.plot(instants * 1e6, held * 1e3, ".", markersize=2, label="held samples")
    upper.plot(instants * 1e6, steady * 1e3, "k--", linewidth=0.8,
               label=f"steady tone, {2e3 * fit.fundamental:.4g} mVpp")
    upper.plot(instants * 1e6, (fit.offset + mode) * 1e3, ":", linewidth=0.8,
               label=f"natural mode, {1e3 * fit.mode_amplitude:.3g} mV at {start * 1e6:.0f} us")
    upper.set_xlim(0, time[-1] * 1e6)
    upper.set_ylabel("V1, differential (mV)")
    upper.set_title(title, fontsize=9)
    upper.legend(fontsize=7, loc="upper right")
    lower.plot(instants * 1e6, (held - steady - mode) * 1e6, ".-", markersize=2, linewidth=0.5)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("misfit (uV)")
    figure.tight_layout()
    figure.savefig(out)


def spur_rows(limits: Path) -> dict[str, dict]:
    """The supply_spur rows of the limits file, which name the corners, samples and bars."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(limits.read_text()).get("spec", [])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {limits}: {error}") from error
    missing = [name for name in SPUR_ROWS if name not in rows]
    if missing:
        raise MeasurementError(f"{limits} holds no row {', '.join(missing)}")
    for name in SPUR_ROWS:
        if not {"min", "corners", "samples"} <= set(rows[name]):
            raise MeasurementError(f"row {name} of {limits} needs min, corners and samples")
    return {name: rows[name] for name in SPUR_ROWS}


def spur_rejection(run: Path, corners: list[str], samples: int) -> dict[str, list[float]]:
    """rejection_db of every mismatch sample of the psr bench, by corner and in sample order."""
    if not corners or samples < 1:
        raise MeasurementError("no corner or sample to read")
    rejection = {}
    for corner in corners:
        rejection[corner] = []
        for number in range(1, samples + 1):
            log = run / "psr" / f"{corner}_sample_{number}" / "post.log"
            figures = post_figures(log)
            if "rejection_db" not in figures:
                raise MeasurementError(f"{log} holds no rejection_db")
            rejection[corner].append(figures["rejection_db"])
    return rejection


def worst_sample(rejection: dict[str, list[float]]) -> tuple[str, int, float]:
    """Corner, sample number and figure of the least rejection."""
    return min(((corner, number, value) for corner, values in rejection.items()
                for number, value in enumerate(values, start=1)), key=lambda found: found[2])


def spur_plot(run: Path, limits: Path, out: Path, title: str) -> None:
    import matplotlib.pyplot as plt

    rows = spur_rows(limits)
    row, stretch = rows["supply_spur"], rows["supply_spur_stretch"]
    rejection = spur_rejection(run, row["corners"], row["samples"])
    corner, number, value = worst_sample(rejection)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    spread = np.linspace(-0.16, 0.16, row["samples"])
    for position, values in enumerate(rejection.values()):
        axes.plot(position + spread, values, "o", color="C0", markersize=5,
                  label=f"mismatch samples 1 to {row['samples']}, left to right" if position == 0 else None)
    axes.axhline(row["min"], color="C3", linewidth=1.0, label=f"supply_spur, at least {row['min']:g} dB")
    axes.axhline(stretch["min"], color="C1", linewidth=1.0, linestyle="--",
                 label=f"stretch, at least {stretch['min']:g} dB")
    axes.annotate(f"worst {value:.1f} dB", (list(rejection).index(corner) + spread[number - 1], value),
                  xytext=(8, -4), textcoords="offset points", fontsize=7)
    axes.set_xticks(range(len(rejection)), list(rejection))
    axes.set_xlim(-0.5, len(rejection) - 0.5)
    axes.set_ylim(row["min"] - 12, max(max(values) for values in rejection.values()) + 4)
    axes.set_ylabel("rejection of 20 mVpp at f0 (dB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower center", ncol=3)
    figure.tight_layout()
    figure.savefig(out)


def read_thd_level(record: Path) -> list[dict]:
    """Rows of a make thd-level record, after its header line. A failed run keeps its row."""
    try:
        lines = record.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {record}: {error}") from error
    if THD_LEVEL_HEADER not in [line.split() for line in lines]:
        raise MeasurementError(f"{record}: no '{' '.join(THD_LEVEL_HEADER)}' line")
    start = [line.split() for line in lines].index(THD_LEVEL_HEADER) + 1

    rows = []
    for number, line in enumerate(lines[start:], start=start + 1):
        fields = line.split(maxsplit=5)
        if not fields:
            continue
        if len(fields) < 6 or fields[1] not in INPUT_CHECKS:
            raise MeasurementError(f"{record}, line {number}: not a row of the table")
        check, status = fields[1], fields[5]
        try:
            level = float(fields[0])
            numbers = [None if field == "-" else float(field) for field in fields[2:5]]
        except ValueError:
            raise MeasurementError(f"{record}, line {number}: not a row of the table") from None
        output, thd, cpu = numbers
        if status == "ok":
            if output is None or thd is None or cpu is None:
                raise MeasurementError(f"{record}, line {number}: a run marked ok lacks a figure")
        elif not status.startswith("failed"):
            raise MeasurementError(f"{record}, line {number}: status '{status}' is neither ok nor failed")
        rows.append({"level_mvpp": level, "input_check": check, "output_mvpp": output, "thd_db": thd, "cpu_s": cpu,
                     "status": status})
    if not rows:
        raise MeasurementError(f"{record}: no runs in the table")
    return rows


def thd_level_plot(record: Path, out: Path, title: str) -> None:
    """THD of V1 against its fitted output level, with the thd row and the runs that failed."""
    import matplotlib.pyplot as plt

    rows = read_thd_level(record)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for (check, label), marker in zip(INPUT_CHECKS.items(), ["o-", "s--"]):
        passed = [row for row in rows if row["input_check"] == check and row["status"] == "ok"]
        if passed:
            axes.plot([row["output_mvpp"] for row in passed], [row["thd_db"] for row in passed], marker,
                      markersize=4, linewidth=0.8, fillstyle="full" if check == "whole" else "none", label=label)
    axes.axhline(THD_ROW_DB, color="k", linestyle="--", linewidth=0.8, label=f"thd row, {THD_ROW_DB:g} dB")

    # a failed run has no output level, so it is marked at its input level
    for row in rows:
        if row["status"] != "ok":
            axes.axvline(row["level_mvpp"], color="tab:red", linestyle=":", linewidth=0.8)
            span = "whole" if row["input_check"] == "whole" else "after first period"
            axes.text(row["level_mvpp"], 0.03, f"{row['level_mvpp']:g} mVpp in ({span}) failed",
                      transform=axes.get_xaxis_transform(), rotation=90, fontsize=6, color="tab:red",
                      ha="right", va="bottom")
    lowest = min((row["thd_db"] for row in rows if row["status"] == "ok"), default=THD_ROW_DB - 40)
    axes.set_ylim(lowest - 10, THD_ROW_DB + 10)
    axes.set_xlabel("V1 output level, differential (mVpp)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


CURVE_HEADER = ["frequency_hz", "read_hz", "run", "source", "spur_mvpp", "rejection_db", "error_mvpp", "phase_deg",
                "cpu_s", "status"]
CURVE_SOURCES = ("transistors", "model")
CURVE_STATUSES = ("ok", "unresolved", "stopped")


def read_psr_curve(record: Path) -> tuple[str, list[dict]]:
    """The first header line and the rows of a psr_curve record. A stopped run keeps its row without figures."""
    try:
        lines = record.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {record}: {error}") from error
    split = [line.split() for line in lines]
    if CURVE_HEADER not in split or not lines[0].startswith("# "):
        raise MeasurementError(f"{record}: no header line or no '{' '.join(CURVE_HEADER)}' line")
    start = split.index(CURVE_HEADER) + 1

    rows = []
    for number, fields in enumerate(split[start:], start=start + 1):
        if not fields:
            continue
        if len(fields) != len(CURVE_HEADER) or fields[3] not in CURVE_SOURCES or fields[9] not in CURVE_STATUSES:
            raise MeasurementError(f"{record}, line {number}: not a row of the table")
        try:
            row = {name: None if field == "-" else float(field) for name, field in zip(CURVE_HEADER, fields)
                   if name not in ("run", "source", "status")}
        except ValueError:
            raise MeasurementError(f"{record}, line {number}: not a row of the table") from None
        row.update(run=fields[2], source=fields[3], status=fields[9])
        if row["frequency_hz"] is None or row["read_hz"] is None:
            raise MeasurementError(f"{record}, line {number}: a row needs its frequencies")
        if row["status"] != "stopped" and (row["spur_mvpp"] is None or row["rejection_db"] is None):
            raise MeasurementError(f"{record}, line {number}: a run that did not stop lacks its figures")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{record}: no runs in the table")
    return lines[0][2:], rows


def psr_curve_plot(record: Path, limits: Path, out: Path) -> None:
    """Rejection against the ripple's frequency, each run a line, the model's points below the transistors'."""
    import matplotlib.pyplot as plt

    recorded, rows = read_psr_curve(record)
    bars = spur_rows(limits)
    found = re.search(r"make (\S+) \(commit (\w+)\)", recorded)
    if found is None:
        raise MeasurementError(f"{record}: its first line names no make target and commit")

    figure, axes = plt.subplots(figsize=(7.6, 3.8), dpi=100)
    lowest = min([bars["supply_spur"]["min"]] + [row["rejection_db"] for row in rows if row["status"] != "stopped"])
    stopped_at = lowest - 4
    for position, run in enumerate(dict.fromkeys(row["run"] for row in rows)):
        colour = f"C{position}"
        for source, style in (("transistors", "o-"), ("model", "s--")):
            points = sorted((row for row in rows if row["run"] == run and row["source"] == source),
                            key=lambda row: row["frequency_hz"])
            if not points:
                continue

            # a stopped run breaks its line and is marked under the curves
            direct = [row for row in points if row["frequency_hz"] == row["read_hz"]]
            axes.plot([row["frequency_hz"] for row in direct],
                      [math.nan if row["status"] == "stopped" else row["rejection_db"] for row in direct], style,
                      color=colour, markersize=4, linewidth=0.9, fillstyle="full" if source == "transistors" else "none",
                      label=f"{run.replace('_', ' ')}, {'transistors' if source == 'transistors' else 'z-domain model'}")
            folded = [row for row in points if row["frequency_hz"] != row["read_hz"] and row["status"] != "stopped"]
            axes.plot([row["frequency_hz"] for row in folded], [row["rejection_db"] for row in folded], "v",
                      color=colour, markersize=6, linestyle="none")
            for row in points:
                if row["status"] == "stopped":
                    axes.plot(row["frequency_hz"], stopped_at, "x", color=colour, markersize=6)
                elif row["status"] == "unresolved":
                    axes.annotate("bound", (row["frequency_hz"], row["rejection_db"]), xytext=(4, 4),
                                  textcoords="offset points", fontsize=6)
    if any(row["frequency_hz"] != row["read_hz"] for row in rows):
        axes.plot([], [], "v", color="0.4", linestyle="none", label="folded onto f0 by the clock,\nat the ripple's frequency")
    if any(row["status"] == "stopped" for row in rows):
        axes.plot([], [], "x", color="0.4", linestyle="none", label="run stopped, no figure")
    for name, style in (("supply_spur", "-"), ("supply_spur_stretch", "--")):
        axes.axhline(bars[name]["min"], color="0.3", linestyle=style, linewidth=0.8,
                     label=f"{name}, at least {bars[name]['min']:g} dB at f0")
    axes.set_xscale("log")
    axes.set_ylim(stopped_at - 3, None)
    axes.set_xlabel("ripple frequency on VDD (Hz)")
    axes.set_ylabel("rejection of 20 mVpp at V1 (dB)")
    views = "transistors on the macro's flat extraction"
    if any(row["source"] == "model" for row in rows):
        views += ", z-domain model dashed"
    axes.set_title(f"Supply rejection against the ripple's frequency, make {found[1]}, commit {found[2]}\n{views}",
                   fontsize=8)
    axes.grid(linewidth=0.3, which="both")
    axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.reports.plots", description=__doc__)
    parser.add_argument("--run", type=Path, help="spec folder of a sign-off run")
    parser.add_argument("--thd-level", type=Path, help="record of make thd-level, plotted alone as thd_level.png")
    parser.add_argument("--psr-curve", type=Path, help="record of make record-psr_curve, plotted alone as psr_curve.png")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--netlist", default="every drawn cell extracted",
                        help="what the run simulated, for the titles")
    parser.add_argument("--limits", type=Path, default=Path("signoff/usvar.limits.toml"),
                        help="limits file with the supply_spur rows")
    args = parser.parse_args(argv)
    label = f"{args.netlist}, {args.corner}"

    if args.thd_level is not None:
        thd_level_plot(args.thd_level, args.out / "thd_level.png",
                       f"THD of V1 at f0 against level, make thd-level, {args.corner}\n{args.netlist}, rest schematic")
        return 0
    if args.psr_curve is not None:
        psr_curve_plot(args.psr_curve, args.limits, args.out / "psr_curve.png")
        return 0
    if args.run is None:
        parser.error("--run, --thd-level or --psr-curve is needed")

    # the same windows and harmonics as the benches' own fits
    ringdown_plot(args.run / "ringdown" / args.corner / "v1.txt", args.out / "ringdown.png",
                  14e-6, 69.6e-6, f"Ring-down, {label}")
    tones_plot(args.run / "carrier" / args.corner / "v1.txt", args.out / "carrier.png",
               28e-6, 63.99e-6, 36.6e3, 5, f"Carrier at f0, {label}", minimum_periods=1.3)
    tones_plot(args.run / "psr" / f"{args.corner}_sample_1" / "v1.txt", args.out / "psr.png",
               29e-6, 89.6e-6, 36.6e3, 3, f"Supply ripple at f0, kicked input, {label}, mismatch sample 1",
               floor=5e-6)
    spur_plot(args.run, args.limits, args.out / "supply_spur.png",
              f"Supply spur at each corner, {args.netlist}, 20 mVpp ripple at f0")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
