"""The psr deck with no ripple on the macro: every run's fitted spur, each under 0.004 mVpp, a fifth of the stretch row's spur."""

import argparse
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError
from usvar.reports import variant

NAME = "psr_floor"
BOUND_MVPP = 0.004
DRAWN = ".param ripple=0.02\n"
PATCH = ".param ripple=0\n"
DEFAULTS = {"corners": "typical,slow_cold", "samples": 5}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=DEFAULTS["corners"])
    parser.add_argument("--samples", type=int, default=DEFAULTS["samples"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    commit = variant.commit()

    # variant deck and configuration
    deck = Path("build/dev") / f"{NAME}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(variant.patched(Path("benches/psr.sp").read_text(), DRAWN, PATCH))
    config = variant.configuration(Path("build/dev") / f"{NAME}.toml",
                                   [{"name": NAME, "deck": str(deck), "post": "python3 benches/psr.py", "minutes": 30}])
    status, folder = variant.simulate_to(Path("build/signoff") / NAME, config, NAME, args.corners, args.samples,
                                         jobs=args.jobs)

    # every run's spur against the bound
    lines = [f"{'run':<22} {'spur_mvpp':>10} {'fitted_mvpp':>11} {'tone_error_uv':>13} {'mode_mv':>8} {'cpu_s':>7}  outcome"]
    failed = status != 0
    for corner in args.corners.split(","):
        for run in variant.runs(folder, corner, args.samples):
            if not variant.holds(run, PATCH):
                raise MeasurementError(f"{run} did not run the deck without ripple")
            stop = variant.stopped(run)
            try:
                figures = variant.figures(run)
                spur = figures["spur_mvpp"]
            except (MeasurementError, KeyError) as error:
                lines.append(f"{run.name:<22} {'':>10} {'':>11} {'':>13} {'':>8} {'':>7}  failed: {stop or error}")
                failed = True
                continue
            over = spur > BOUND_MVPP
            failed |= over
            lines.append(f"{run.name:<22} {spur:>10.5f} {figures['spur_fitted_mvpp']:>11.5f} "
                         f"{figures['tone_error_uv']:>13.3f} {figures['mode_mv']:>8.3f} {figures['cpu_s']:>7.1f}  "
                         + (f"over {BOUND_MVPP} mVpp" if over else "under"))

    header = [f"Recorded by make record-{NAME} at commit {commit} ({variant.VIEW})",
              f"The psr deck with .param ripple=0, corners {args.corners}, {args.samples} mismatch samples each, "
              f"every spur at most {BOUND_MVPP} mVpp",
              "Fail" if failed else "Pass"]
    print("\n".join(lines))
    full = (args.corners, args.samples) == tuple(DEFAULTS.values())
    print(f"written to {(variant.write if full else variant.write_draft)(NAME, header, lines)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
