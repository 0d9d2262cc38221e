"""CPU time of every simulation run of one or more sign-off runs, from the cpu_s (user plus system time) that each run printed."""

import argparse
import re
from collections import defaultdict
from pathlib import Path

from usvar.measure.records import MeasurementError, run

FIGURE = re.compile(r"^cpu_s = (\S+)$", re.MULTILINE)
LOGS = ("post.log", "command.log")


def run_seconds(folder: Path) -> float | None:
    """The cpu_s that a run's post (or a command bench) printed, or None where it printed none."""
    for name in LOGS:
        path = folder / name
        if path.exists():
            found = FIGURE.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def gather(roots: list[Path]) -> tuple[dict[str, list[float]], list[str]]:
    """CPU seconds of each run, grouped by its bench's folder, and the runs that printed none."""
    groups: dict[str, list[float]] = defaultdict(list)
    missing = []
    for root in roots:
        if not root.is_dir():
            raise MeasurementError(f"{root} is not a sign-off run folder")
        folders = sorted({log.parent for name in LOGS for log in root.rglob(name)})
        for folder in folders:
            label = f"{root.name}/{folder.parent.relative_to(root).as_posix()}"
            seconds = run_seconds(folder)
            if seconds is None:
                missing.append(f"{root.name}/{folder.relative_to(root).as_posix()}")
            else:
                groups[label].append(seconds)
    if not groups:
        raise MeasurementError(f"no run printed cpu_s under {', '.join(map(str, roots))}")
    return dict(groups), missing


def table(groups: dict[str, list[float]], missing: list[str]) -> str:
    lines = ["| Bench runs | Runs | CPU a run (s) | CPU in all (min) |", "|---|---:|---|---:|"]
    for label in sorted(groups):
        seconds = groups[label]
        lines.append(f"| {label} | {len(seconds)} | {min(seconds):.0f} to {max(seconds):.0f} | {sum(seconds) / 60:.1f} |")
    total = sum(sum(seconds) for seconds in groups.values())
    count = sum(len(seconds) for seconds in groups.values())
    lines.append(f"| all | {count} | | {total / 60:.1f} |")
    for name in missing:
        lines.append(f"no cpu_s printed: {name}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.reports.cputime", description=__doc__)
    parser.add_argument("roots", nargs="+", type=Path, help="folders of sign-off runs, such as build/signoff/usvar")

    def measure(arguments):
        args = parser.parse_args(arguments)
        print(table(*gather(args.roots)))
        return {}

    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
