"""Figures of the closed-loop benches at every combination of process, supply and temperature, failures too."""

import argparse
import re
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError, post_figures
from usvar.reports.operating_range import CORNERS, Combination, combinations

FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)(?:_sample_(?P<sample>\d+))?$")

# the figures each bench is read for, the first its table column
FIGURES = {
    "ringdown": ("f0_khz", "q"),
    "carrier": ("thd_db", "output_mvpp"),
    "psr": ("rejection_db", "spur_mvpp"),
    "startup": ("settle_us",),
    "overload": ("recovery_us", "f0_khz", "q"),
}
STOPS = re.compile(r"timestep too small|error|stopped|aborted|failed", re.I)


def runs(root: Path, sample: int | None = None) -> dict[Combination, Path]:
    """Run folders named CORNER_temp_T_vdd_V, with a _sample_N suffix where mismatch was drawn, by combination.

    With a sample given, only that sample's runs are read, since signoff draws two or more.
    """
    if not root.is_dir():
        raise MeasurementError(f"{root} is not a folder of runs")
    found = {}
    for folder in sorted(root.iterdir()):
        match = FOLDER.match(folder.name)
        if not match or match["corner"] not in CORNERS:
            continue
        if (int(match["sample"]) if match["sample"] else None) != sample:
            continue
        key = Combination(match["corner"], float(match["vdd"]), float(match["temp"]))
        if key in found:
            raise MeasurementError(f"{root} holds two runs of {key.label}: {found[key].name} and {folder.name}")
        found[key] = folder
    return found


def reason(folder: Path) -> str:
    """The first line of a run's logs that says why it gave no figures."""
    for name in ("post.log", "run.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if STOPS.search(line):
                    return line.strip()[:160]
    return "no figures and no error line in its logs"


def result(bench: str, folder: Path | None) -> tuple[dict[str, float], str]:
    """A run's figures, or an empty dict and why there are none."""
    if folder is None:
        return {}, "no run"
    try:
        figures = post_figures(folder / "post.log")
    except MeasurementError:
        return {}, reason(folder)
    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        return {}, reason(folder)
    return figures, ""


def record(roots: dict[str, Path], samples: dict[str, int] | None = None) -> tuple[list[str], int]:
    """Lines of the record and the number of runs that gave no figures."""
    found = {bench: runs(root, (samples or {}).get(bench)) for bench, root in roots.items()}
    benches = list(roots)
    header = ["Process", "VDD (V)", "Temp (C)"] + [f"{bench} {FIGURES[bench][0]}" for bench in benches]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    details, failed = [], 0
    for combination in combinations():
        cells = [combination.process, f"{combination.vdd:.2f}", f"{combination.temp:g}"]
        for bench in benches:
            folder = found[bench].get(combination)
            figures, why = result(bench, folder)
            if why:
                failed += 1
                cells.append("no figures")
                details.append(f"{combination.label} {bench}: {why}")
                continue
            cells.append(f"{figures[FIGURES[bench][0]]:.5g}")
            shown = " ".join(f"{name} = {figures[name]:.6g}" for name in (*FIGURES[bench], "cpu_s") if name in figures)
            details.append(f"{combination.label} {bench} ({folder.name}): {shown}")
        lines.append("| " + " | ".join(cells) + " |")
    return lines + [""] + details, failed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.reports.closed_loop_range", description=__doc__)
    parser.add_argument("runs", nargs="+", help="BENCH=FOLDER or BENCH=FOLDER:SAMPLE, the spec/BENCH folder of a "
                                                "signoff sim over the twelve and the mismatch sample to read")
    parser.add_argument("--out", type=Path, required=True, help="record to write")
    parser.add_argument("--title", action="append", default=[], help="a line of the record's heading")
    args = parser.parse_args(argv)
    roots, samples = {}, {}
    for entry in args.runs:
        bench, separator, folder = entry.partition("=")
        if not separator or bench not in FIGURES:
            parser.error(f"'{entry}' is not BENCH=FOLDER with a bench of {', '.join(FIGURES)}")
        folder, colon, sample = folder.rpartition(":") if ":" in folder else (folder, "", "")
        if colon:
            if not sample.isdigit() or int(sample) < 1:
                parser.error(f"'{entry}' names no mismatch sample of 1 or more")
            samples[bench] = int(sample)
        roots[bench] = Path(folder)
    try:
        lines, failed = record(roots, samples)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    text = "\n".join([*(f"# {title}" for title in args.title), *lines]) + "\n"
    args.out.write_text(text)
    print(text, end="")
    if failed:
        print(f"error: {failed} of {len(combinations()) * len(roots)} runs gave no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
