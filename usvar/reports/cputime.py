"""CPU time of every simulation run of one or more sign-off runs, from the cpu_s (user plus system time) that each run printed."""

import argparse
import re
import statistics
from collections import defaultdict
from pathlib import Path

from usvar.measure.records import MeasurementError, run

FIGURE = re.compile(r"^cpu_s = (\S+)$", re.MULTILINE)
LOGS = ("post.log", "command.log")
# bash's times: the shell's user and system time, then its children's, as 1m2.345s
TIMES_LINE = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s$")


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


def shell_seconds(path: Path) -> float:
    """User and system time of a shell and of all it waited for, from the two lines of its times."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) != 2:
        raise MeasurementError(f"{path}: {len(lines)} lines where times prints 2")
    seconds = 0.0
    for line in lines:
        found = TIMES_LINE.match(line)
        if not found:
            raise MeasurementError(f"{path}: not a line of times: {line!r}")
        minutes_user, user, minutes_system, system = (float(group) for group in found.groups())
        seconds += 60 * minutes_user + user + 60 * minutes_system + system
    return seconds


def against_reference(total_s: float, groups: dict[str, list[float]], reference: str) -> tuple[float, float, int]:
    """The whole run's CPU as a multiple of the median run of one bench, with that median and its count."""
    runs = groups.get(reference)
    if not runs:
        raise MeasurementError(f"no run of {reference} printed cpu_s")
    median = statistics.median(runs)
    if median <= 0:
        raise MeasurementError(f"the median run of {reference} took {median} s")
    return total_s / median, median, len(runs)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.reports.cputime", description=__doc__)
    parser.add_argument("roots", nargs="+", type=Path, help="folders of sign-off runs, such as build/signoff/usvar")
    parser.add_argument("--times", type=Path, help="what the shell's times printed for the whole run")
    parser.add_argument("--reference", default="usvar/spec/ringdown",
                        help="the bench whose median run the whole run's CPU is given against")
    parser.add_argument("--budget", type=float, help="the whole run's budget in median reference runs, which a note compares")

    def measure(arguments):
        args = parser.parse_args(arguments)
        groups, missing = gather(args.roots)
        print(table(groups, missing))
        if args.times is None:
            return {}
        total = shell_seconds(args.times)
        ratio, median, count = against_reference(total, groups, args.reference)
        print(f"note: the whole run against the median of {count} runs of {args.reference}")
        if args.budget is not None:
            verdict = "within" if ratio <= args.budget else "over"
            print(f"note: {ratio:.1f} median runs, {verdict} the budget of {args.budget:g}")
        return {"ci_cpu_min": total / 60, "reference_median_s": median, "ci_cpu_ratio": ratio}

    return run(measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
