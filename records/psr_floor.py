"""The psr deck with no ripple on the macro: every run's fitted spur, each at most 0.004 mVpp, a fifth of the stretch row's spur."""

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
HEADING = f"{'run':<22} {'spur_mvpp':>10} {'fitted_mvpp':>11} {'tone_error_uv':>13} {'mode_mv':>8} {'cpu_s':>7}  outcome"


def judged(run: Path) -> tuple[str, bool]:
    """A run's line of the table and whether it fails the record."""
    if not variant.holds(run, PATCH):
        raise MeasurementError(f"{run} did not run the deck without ripple")
    stop = variant.stopped(run)
    try:
        figures = variant.figures(run)
        spur = figures["spur_mvpp"]
        fitted, error, mode, cpu = (figures[name] for name in ("spur_fitted_mvpp", "tone_error_uv", "mode_mv", "cpu_s"))
    except (MeasurementError, KeyError) as error:
        return f"{run.name:<22} {'':>10} {'':>11} {'':>13} {'':>8} {'':>7}  failed: {stop or error}", True
    over = spur > BOUND_MVPP
    return (f"{run.name:<22} {spur:>10.5f} {fitted:>11.5f} {error:>13.3f} {mode:>8.3f} {cpu:>7.1f}  "
            + (f"over {BOUND_MVPP} mVpp" if over else "under")), over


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
    status, folder = variant.simulate(config, NAME, args.corners, args.samples, jobs=args.jobs,
                                      out=Path("build/signoff") / NAME)

    # every run's spur against the bound
    lines, failed = [HEADING], status != 0
    for corner in args.corners.split(","):
        for run in variant.runs(folder, corner, args.samples):
            line, fails = judged(run)
            lines.append(line)
            failed |= fails

    header = [f"Recorded by make record-{NAME} at commit {commit} ({variant.VIEW})",
              f"The psr deck with {PATCH.strip()}, corners {args.corners}, {args.samples} mismatch samples each, "
              f"every spur at most {BOUND_MVPP} mVpp; signoff sim exited {status}",
              "Fail" if failed else "Pass"]
    variant.publish(NAME, header, lines, (args.corners, args.samples) == tuple(DEFAULTS.values()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
