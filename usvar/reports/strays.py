"""f0 and Q of a ring-down with added strays against the same ring-down without them."""

import argparse
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError, post_figures

# the layout's claim of stray insensitivity, in percent
F0_MOVE_PCT = 0.05
Q_MOVE_PCT = 0.5


def moves(without: dict[str, float], added: dict[str, float]) -> dict[str, float]:
    for name, figures in (("without", without), ("with", added)):
        missing = sorted({"f0_khz", "q"} - set(figures))
        if missing:
            raise MeasurementError(f"the ring-down {name} strays gave no {', '.join(missing)}")
    return {"f0_move_pct": 100 * (added["f0_khz"] / without["f0_khz"] - 1),
            "q_move_pct": 100 * (added["q"] / without["q"] - 1)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.reports.strays", description=__doc__)
    parser.add_argument("without", type=Path, help="post log of the ring-down as extracted")
    parser.add_argument("added", type=Path, help="post log of the ring-down with the strays added")
    args = parser.parse_args(argv)
    try:
        without, added = post_figures(args.without), post_figures(args.added)
        found = moves(without, added)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"f0_khz without = {without['f0_khz']:.4f}, with = {added['f0_khz']:.4f}")
    print(f"q without = {without['q']:.4f}, with = {added['q']:.4f}")
    print(f"f0_move_pct = {found['f0_move_pct']:.4f} (within {F0_MOVE_PCT})")
    print(f"q_move_pct = {found['q_move_pct']:.4f} (within {Q_MOVE_PCT})")
    held = abs(found["f0_move_pct"]) < F0_MOVE_PCT and abs(found["q_move_pct"]) < Q_MOVE_PCT
    print("stray-insensitive" if held else "error: the strays move f0 or Q past their bound")
    return 0 if held else 1


if __name__ == "__main__":
    raise SystemExit(main())
