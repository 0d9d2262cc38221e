"""The psr bench on two other draws of mismatch samples at typical and slow_cold: every run must end and pass its post."""

import argparse
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError
from usvar.reports import variant

NAME = "psr_seeds"
DEFAULTS = {"seeds": "1,2", "corners": "typical,slow_cold", "samples": 5}
FIX = ".option chgtol=3e-15\n"
HEADING = f"{'seed':>4} {'run':<24} {'spur_mvpp':>10} {'rejection_db':>12} {'cpu_s':>7}  outcome"


def judged(seed: int, run: Path) -> tuple[str, bool]:
    """A run's line of the table and whether it fails the record."""
    if not variant.holds(run, FIX):
        raise MeasurementError(f"{run} ran a psr deck without {FIX.strip()}")
    stop = variant.stopped(run)
    try:
        figures = variant.figures(run)
        spur, rejection, cpu = figures["spur_mvpp"], figures["rejection_db"], figures["cpu_s"]
    except (MeasurementError, KeyError) as error:
        stop = stop or f"no figures ({error})"
    if stop:
        return f"{seed:>4} {run.name:<24} {'':>10} {'':>12} {'':>7}  stopped or failed: {stop}", True
    return f"{seed:>4} {run.name:<24} {spur:>10.5f} {rejection:>12.2f} {cpu:>7.1f}  ended", False


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", default=DEFAULTS["seeds"], help="draws of samples, none of them the sign-off's 0")
    parser.add_argument("--corners", default=DEFAULTS["corners"])
    parser.add_argument("--samples", type=int, default=DEFAULTS["samples"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    seeds = [int(seed) for seed in args.seeds.split(",")]
    if 0 in seeds:
        parser.error("every seed must differ from the sign-off's 0")
    commit = variant.commit()

    # each draw in a folder of its own, both corners at once
    lines, statuses, failed = [HEADING], [], False
    for seed in seeds:
        status, folder = variant.simulate(variant.CONFIG, "psr", args.corners, args.samples, seed, args.jobs,
                                          out=Path("build/signoff") / f"{NAME}_{seed}")
        statuses.append(status)
        failed |= status != 0
        for corner in args.corners.split(","):
            for run in variant.seeded_runs(folder, corner, args.samples, seed):
                line, fails = judged(seed, run)
                lines.append(line)
                failed |= fails

    header = [f"Recorded by make record-{NAME} at commit {commit} ({variant.VIEW})",
              f"The psr bench of {variant.CONFIG} with seeds {args.seeds}, corners {args.corners}, "
              f"{args.samples} mismatch samples each; every run must end and pass its post; "
              f"signoff sim exited {', '.join(map(str, statuses))}",
              "Fail" if failed else "Pass"]
    variant.publish(NAME, header, lines, (args.seeds, args.corners, args.samples) == tuple(DEFAULTS.values()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
