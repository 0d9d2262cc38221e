"""Extracted coupling of every clock line to the references VCMO and VCMI in the drawn networks."""

import argparse
import sys
from pathlib import Path

from usvar.layout.wiring import parse
from usvar.measure.records import MeasurementError

CLOCKS = ("P1E", "P2E", "P1L", "P1LB", "P2L", "P2LB")
REFERENCES = ("VCMO", "VCMI")

# Each edge of an early phase kicks a reference through its coupling, so the two early phases'
# couplings to each reference agree within this fraction of the larger one and stay under a
# few fF. Two couplings both under the floor, as Magic's fringe terms far off a line are, count
# as equal, the same floor as the mirror check's.
MATCH = 0.10
MOST = 5e-15
FLOOR = 10e-18


def couplings(text: str) -> tuple[str, dict[tuple[str, str], float]]:
    """Cell name and each clock's coupling (F) to each reference; a clock or reference the cell
    never names must not stand in as a zero, so it fails."""
    name, between = parse(text)
    nets = {net for pair in between for net in pair}
    for net in ("p1e", "p2e", "vcmo", "vcmi"):
        if net not in nets:
            raise MeasurementError(f"{name}: net {net.upper()} has no extracted capacitance")
    found = {}
    for clock in CLOCKS:
        for reference in REFERENCES:
            found[(clock, reference)] = between.get(tuple(sorted((clock.lower(), reference.lower()))), 0.0)
    return name, found


def judged(found: dict[tuple[str, str], float]) -> list[dict]:
    """For each reference, the two early phases' couplings against each other and the limit."""
    rows = []
    for reference in REFERENCES:
        first, second = found[("P1E", reference)], found[("P2E", reference)]
        larger = max(first, second)
        difference = 0.0 if larger <= FLOOR else abs(first - second) / larger
        rows.append({"reference": reference, "p1e": first, "p2e": second, "difference": difference,
                     "met": difference <= MATCH and larger < MOST})
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.references", description=__doc__)
    parser.add_argument("netlists", type=Path, nargs="+", help="Magic's netlists of the drawn networks")
    args = parser.parse_args(argv)
    try:
        cells = [couplings(path.read_text()) for path in args.netlists]
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    print(f"{'cell':<15} {'clock':<6} " + " ".join(f"{reference + '_fF':>10}" for reference in REFERENCES))
    for name, found in cells:
        for clock in CLOCKS:
            print(f"{name:<15} {clock:<6} " + " ".join(f"{found[(clock, reference)] * 1e15:>10.3f}"
                                                     for reference in REFERENCES))
    print()
    for name, found in cells:
        for row in judged(found):
            status |= 0 if row["met"] else 1
            print(f"{name}: P1E and P2E to {row['reference']} {row['p1e'] * 1e15:.3f} and {row['p2e'] * 1e15:.3f} fF, "
                  f"{100 * row['difference']:.1f}% apart, {'met' if row['met'] else 'missed'} "
                  f"(within {100 * MATCH:g}% and under {MOST * 1e15:g} fF each)")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
