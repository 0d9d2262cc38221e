"""OTA headroom, OTA gain at rest and at the swing peaks, and carrier THD at every combination of
process, supply and temperature."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from usvar.measure import loopgain, peakgain
from usvar.measure.oppoint import (POINTS, QUIESCENT_MARGIN_MV, check_held_points, margin_mv, markdown, read_peaks,
                            read_table)
from usvar.measure.records import MeasurementError, post_figures, read_figures

CORNERS = {"typical": "tt", "slow_cold": "ss", "fast_hot": "ff"}
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40.0, 85.0)
FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)$")
CARRIER_FIGURES = ("thd_db", "thd_v2_db", "output_fitted_mvpp", "output_v2_fitted_mvpp")

# V1 level of the headroom criterion, differential peak to peak
V1_MVPP = 500.0

# The peaks of the oppoint and ota decks may understate V1 and V2 by at most this much.
PEAK_TOLERANCE = 0.01

# least incremental gain at the swing peaks, as in the row ota_gain_peak
GAIN_PEAK_MIN_DB = 62.0


@dataclass(frozen=True, order=True)
class Combination:
    corner: str
    vdd: float
    temp: float

    @property
    def process(self) -> str:
        return CORNERS[self.corner]

    @property
    def label(self) -> str:
        return f"{self.process} {self.vdd:.2f} V {self.temp:g} C"


def combinations() -> list[Combination]:
    return [Combination(corner, vdd, temp) for corner in CORNERS for vdd in SUPPLIES for temp in TEMPERATURES]


def folders(root: Path) -> dict[Combination, Path]:
    """Run folders that signoff names CORNER_temp_T_vdd_V, by combination."""
    found = {}
    if not root.is_dir():
        raise MeasurementError(f"{root} is not a folder of runs")
    for folder in sorted(root.iterdir()):
        match = FOLDER.match(folder.name)
        if match and match["corner"] in CORNERS:
            found[Combination(match["corner"], float(match["vdd"]), float(match["temp"]))] = folder
    return found


@dataclass
class Row:
    combination: Combination
    table: dict = field(default_factory=dict)
    peaks: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)
    carrier: dict = field(default_factory=dict)
    ota: dict = field(default_factory=dict)
    bounds: set = field(default_factory=set)
    failures: list = field(default_factory=list)

    def rest(self) -> tuple[float, str]:
        return min((margin_mv(rows["quiescent"]), device) for device, rows in self.table.items())

    def peak(self) -> tuple[float, str, str]:
        return min((margin_mv(rows[point]), device, point)
                   for device, rows in self.table.items() for point in POINTS[1:])

    def short(self, limit_mv: float = QUIESCENT_MARGIN_MV) -> list[str]:
        return [device for device, rows in self.table.items()
                if margin_mv(rows["quiescent"]) < limit_mv or min(margin_mv(rows[point]) for point in POINTS[1:]) < 0]

    def peak_gain(self) -> tuple[float, int, int, str]:
        """The least gain at a peak, with its OTA, phase and peak."""
        return min((self.ota[f"gain_peak_phase{phase}_ota{ota}_{point}_db"], ota, phase, point)
                   for phase in loopgain.PHASES for ota in loopgain.OTAS for point in peakgain.POINTS)

    def low_gain(self) -> bool:
        return self.peak_gain()[0] < GAIN_PEAK_MIN_DB

    def v2_side_mv(self) -> float:
        """V2 a side with V1 at the criterion's level, scaled from the carrier's two outputs."""
        return V1_MVPP / 4 * self.carrier["output_v2_fitted_mvpp"] / self.carrier["output_fitted_mvpp"]

    def holds(self) -> bool:
        return not self.failures and not self.short() and not self.low_gain()


def read_carrier(path: Path) -> tuple[dict[str, float], set[str]]:
    """Figures of a carrier post log and the THD figures that it noted as bounds."""
    figures = post_figures(path)
    missing = [name for name in CARRIER_FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    bounds = set()
    for line in path.read_text().splitlines():
        match = re.match(r"^note: (thd\w*_db) = \S+ is a bound", line)
        if match:
            bounds.add(match[1])
    return figures, bounds


def read_ota(folder: Path) -> dict[str, float]:
    """Gains of an ota run at rest and at the peaks.

    As with the oppoint runs, a clean post log is not enough: every held point is checked
    again from the deck's own figures.
    """
    post_figures(folder / "post.log")
    figures = read_figures(folder / "figures.txt")
    gains = peakgain.summarise(figures)
    for phase in loopgain.PHASES:
        pattern = "gain_ota{ota}_phase" + str(phase) + "_db"
        gains[f"gain_phase{phase}_db"] = loopgain.worst(figures, pattern)
        gains |= {f"rest_phase{phase}_ota{ota}_db": figures[pattern.format(ota=ota)] for ota in loopgain.OTAS}
    return gains


def check_peaks(row: Row, bench: str, peaks_mv: dict[int, float]) -> None:
    """A deck's peaks a side must reach V1 at the criterion's level and V2 scaled to it."""
    wanted = {1: V1_MVPP / 4, 2: row.v2_side_mv()}
    for ota, level in wanted.items():
        if peaks_mv[ota] < level * (1 - PEAK_TOLERANCE):
            row.failures.append(f"V{ota} runs {level:.0f} mV a side at {V1_MVPP:g} mVpp of V1, "
                                f"above the {peaks_mv[ota]:.0f} mV of the OTA{ota} peaks of {bench}")


def collect(oppoint_root: Path, carrier_root: Path, ota_root: Path) -> list[Row]:
    oppoint_runs, carrier_runs, ota_runs = folders(oppoint_root), folders(carrier_root), folders(ota_root)
    rows = []
    for combination in combinations():
        row = Row(combination)
        folder = oppoint_runs.get(combination)
        if folder is None:
            row.failures.append(f"no oppoint run in {oppoint_root}")
        else:
            # The post ran these checks too, and a post log without an error does not stand
            # in for them: the held point is checked again from the deck's own figures.
            try:
                post_figures(folder / "post.log")
                row.held = check_held_points(read_figures(folder / "figures.txt"))
                row.table = read_table(folder / "devices.txt")
                peaks = read_peaks(folder / "peaks.txt")
                if set(peaks) != {"xota1", "xota2"}:
                    raise MeasurementError(f"{folder / 'peaks.txt'}: the peaks of both OTAs are needed")
                row.peaks = peaks
            except MeasurementError as error:
                row.table, row.peaks, row.held = {}, {}, {}
                row.failures.append(f"oppoint: {error}")
        folder = ota_runs.get(combination)
        if folder is None:
            row.failures.append(f"no ota run in {ota_root}")
        else:
            try:
                row.ota = read_ota(folder)
            except MeasurementError as error:
                row.failures.append(f"ota: {error}")
        folder = carrier_runs.get(combination)
        if folder is None:
            row.failures.append(f"no carrier run in {carrier_root}")
        else:
            try:
                row.carrier, row.bounds = read_carrier(folder / "post.log")
            except MeasurementError as error:
                row.failures.append(f"carrier: {error}")
        if row.carrier:
            if row.peaks:
                check_peaks(row, "oppoint", {1: 1e3 * row.peaks["xota1"], 2: 1e3 * row.peaks["xota2"]})
            if row.ota:
                check_peaks(row, "ota", {ota: row.ota[f"peak_ota{ota}_mv"] for ota in loopgain.OTAS})
        rows.append(row)
    return rows


def device_name(device: str) -> str:
    ota, _, name = device.partition(".")
    return f"{name} ({ota.removeprefix('x').upper()})"


def thd_cell(row: Row, name: str) -> str:
    if name not in row.carrier:
        return "-"
    mark = " (bound)" if name in row.bounds else ""
    return f"{row.carrier[name]:.1f}{mark}"


def gain_cells(row: Row) -> list[str]:
    if not row.ota:
        return ["-", "-", "-"]
    gain, ota, phase, point = row.peak_gain()
    return [f"{row.ota['gain_phase1_db']:.1f}", f"{row.ota['gain_phase2_db']:.1f}",
            f"{gain:.1f}, OTA{ota} phase {phase} {point}"]


def summary(rows: list[Row]) -> str:
    head = ["Process", "VDD (V)", "Temp (C)", "Held point error (mV)", "Least margin at rest (mV)",
            "Least margin at a peak (mV)", "Devices short", "Gain at rest, phase 1 (dB)", "Gain at rest, phase 2 (dB)",
            "Least gain at a peak (dB)", "V2 a side (mV)", "THD V1 (dB)", "THD V2 (dB)", "Holds"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    notes = []
    for row in rows:
        combination = row.combination
        cells = [combination.process, f"{combination.vdd:.2f}", f"{combination.temp:g}"]
        cells.append(f"{row.held['op_error_mv']:.2f}" if row.held else "-")
        if row.table:
            margin, device = row.rest()
            cells.append(f"{margin:.0f}, {device_name(device)}")
            margin, device, point = row.peak()
            cells.append(f"{margin:.0f}, {device_name(device)} {point}")
            short = row.short()
            cells.append(f"{len(short)} of {len(row.table)}")
            if short:
                notes.append(f"{combination.label}: short are " + ", ".join(map(device_name, short)))
        else:
            cells += ["-", "-", "-"]
        cells += gain_cells(row)
        if row.ota and row.low_gain():
            notes.append(f"{combination.label}: the gain at a peak is under {GAIN_PEAK_MIN_DB:g} dB")
        cells.append(f"{row.v2_side_mv():.0f}" if row.carrier else "-")
        cells += [thd_cell(row, "thd_db"), thd_cell(row, "thd_v2_db")]
        cells.append("yes" if row.holds() else "no")
        lines.append("| " + " | ".join(cells) + " |")
        notes += [f"{combination.label}: failed, {failure}" for failure in row.failures]
    return "\n".join(lines + [""] + notes) + "\n"


def devices(rows: list[Row]) -> str:
    parts = []
    for row in rows:
        parts.append(f"## {row.combination.label}\n")
        if row.peaks:
            parts.append(f"Peaks a side: OTA1 {1e3 * row.peaks['xota1']:.0f} mV, OTA2 {1e3 * row.peaks['xota2']:.0f} mV\n")
        parts.append(markdown(row.table) if row.table else "no table: " + "; ".join(row.failures) + "\n")
        if row.ota:
            parts.append(peak_gains(row))
    return "\n".join(parts)


def peak_gains(row: Row) -> str:
    lines = ["| Phase | OTA | Gain at rest (dB) | Positive peak (dB) | Negative peak (dB) |", "|---|---|---|---|---|"]
    for phase in loopgain.PHASES:
        for ota in loopgain.OTAS:
            gains = [row.ota[f"gain_peak_phase{phase}_ota{ota}_{point}_db"] for point in peakgain.POINTS]
            lines.append(f"| {phase} | OTA{ota} | {row.ota[f'rest_phase{phase}_ota{ota}_db']:.2f} | "
                         + " | ".join(f"{gain:.2f}" for gain in gains) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.reports.operating_range", description=__doc__)
    parser.add_argument("--oppoint", type=Path, required=True, help="folder of the oppoint runs")
    parser.add_argument("--carrier", type=Path, required=True, help="folder of the carrier runs")
    parser.add_argument("--ota", type=Path, required=True, help="folder of the ota runs")
    parser.add_argument("--summary", type=Path, required=True, help="compact table, written here")
    parser.add_argument("--devices", type=Path, required=True, help="every device's table, written here")
    parser.add_argument("--title", action="append", default=[], help="a first line of both records")
    args = parser.parse_args(argv)
    try:
        rows = collect(args.oppoint, args.carrier, args.ota)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    head = "".join(f"# {line}\n" for line in args.title)
    args.summary.write_text(head + "\n" + summary(rows))
    args.devices.write_text(head + "\n" + devices(rows))
    failed = [row for row in rows if row.failures]
    for row in failed:
        print(f"error: {row.combination.label}: {'; '.join(row.failures)}", file=sys.stderr)
    short = sum(1 for row in rows if not row.failures and row.short())
    print(f"combinations = {len(rows)}")
    print(f"combinations_failed = {len(failed)}")
    low = sum(1 for row in rows if not row.failures and row.low_gain())
    print(f"combinations_short = {short}")
    print(f"combinations_low_gain = {low}")
    return 2 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
