"""The psr deck against its long form (350 us at reltol=1e-4) on the first typical samples: each spur within 0.004 mVpp."""

import argparse
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError
from usvar.reports import variant

NAME = "psr_agreement"
LONG = "psr_long_form"
FLOOR_MVPP = 0.004
DEFAULTS = {"corners": "typical", "samples": 2}
HEADING = f"{'run':<22} {'bench_mvpp':>10} {'long_mvpp':>10} {'apart_mvpp':>10} {'bench_cpu_s':>11} {'long_cpu_s':>10}  outcome"

# The long form runs until the kick's ring has fallen to 3% of its size at the fit's
# start, with the solver's default trtol.
PATCHES = {".option method=gear reltol=1e-3 trtol=50 rshunt=1e12\n": ".option method=gear reltol=1e-4 rshunt=1e12\n",
           ".tran 0.1u 90u 0 25n\n": ".tran 0.1u 350u 0 25n\n"}
LONG_STOP = "349.6e-6"


def judged(short: Path, long: Path) -> tuple[str, bool]:
    """A sample's line of the table and whether it fails the record."""
    for line in PATCHES.values():
        if not variant.holds(long, line):
            raise MeasurementError(f"{long} did not run the long form ({line.strip()})")
    try:
        bench, reference = variant.figures(short), variant.figures(long)
        apart = abs(bench["spur_mvpp"] - reference["spur_mvpp"])
        cpu = (bench["cpu_s"], reference["cpu_s"])
    except (MeasurementError, KeyError) as error:
        return (f"{short.name:<22} {'':>10} {'':>10} {'':>10} {'':>11} {'':>10}  failed: "
                f"{variant.stopped(short) or variant.stopped(long) or error}"), True
    outside = apart > FLOOR_MVPP
    return (f"{short.name:<22} {bench['spur_mvpp']:>10.5f} {reference['spur_mvpp']:>10.5f} {apart:>10.5f} "
            f"{cpu[0]:>11.1f} {cpu[1]:>10.1f}  " + (f"apart by more than {FLOOR_MVPP} mVpp" if outside else "agree")), outside


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=DEFAULTS["corners"])
    parser.add_argument("--samples", type=int, default=DEFAULTS["samples"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    commit = variant.commit()

    # long form of the deck as it stands
    text = Path("benches/psr.sp").read_text()
    for drawn, patch in PATCHES.items():
        text = variant.patched(text, drawn, patch)
    deck = Path("build/dev") / f"{LONG}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    config = variant.configuration(Path("build/dev") / f"{NAME}.toml", [
        {"name": "psr", "deck": "benches/psr.sp", "post": "python3 benches/psr.py", "minutes": 30},
        {"name": LONG, "deck": str(deck), "post": f"python3 benches/psr.py --stop {LONG_STOP}", "minutes": 150}])
    statuses, folders = {}, {}
    for bench in (LONG, "psr"):
        statuses[bench], folders[bench] = variant.simulate(config, bench, args.corners, args.samples, jobs=args.jobs,
                                                           out=Path("build/signoff") / f"{NAME}_{bench}")

    # spur of each sample in both forms
    lines, failed = [HEADING], any(statuses.values())
    for corner in args.corners.split(","):
        for short, long in zip(variant.runs(folders["psr"], corner, args.samples),
                               variant.runs(folders[LONG], corner, args.samples)):
            line, fails = judged(short, long)
            lines.append(line)
            failed |= fails

    header = [f"Recorded by make record-{NAME} at commit {commit} ({variant.VIEW})",
              f"benches/psr.sp against its long form ({', '.join(line.strip() for line in PATCHES.values())}, fitted to "
              f"{LONG_STOP} s), corners {args.corners}, {args.samples} mismatch samples each, every spur within "
              f"{FLOOR_MVPP} mVpp of the long form's; signoff sim exited {statuses[LONG]} and {statuses['psr']}",
              "Fail" if failed else "Pass"]
    variant.publish(NAME, header, lines, (args.corners, args.samples) == tuple(DEFAULTS.values()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
