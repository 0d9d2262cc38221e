"""Supply spur of each mismatch sample with a VDD strap beside the network shield, against the same sample without it."""

import argparse
import re
import sys
from pathlib import Path

from usvar.measure.records import MeasurementError

# the spur may move by less than this with a strap at the shield's least spacing
MOST_DB = 1.0
BASE = "none"

RUN = re.compile(r"^(typical_sample_\d+):(.*)$")
FIGURE = re.compile(r"\brejection_db = ([-+0-9.eE]+)")


def read(text: str) -> dict[str, dict[str, float]]:
    """Rejection (dB) of each run under each strap, from a record's 'strap:' sections."""
    found, section = {}, None
    for line in text.splitlines():
        heading = re.fullmatch(r"([a-z]+):", line.strip())
        if heading:
            section = heading.group(1)
            if section in found:
                raise MeasurementError(f"strap {section} recorded twice")
            found[section] = {}
            continue
        match = RUN.match(line.strip())
        if match and section is not None:
            figure = FIGURE.search(match.group(2))
            if figure is None:
                raise MeasurementError(f"{section} {match.group(1)}: no rejection_db")
            try:
                found[section][match.group(1)] = float(figure.group(1))
            except ValueError as error:
                raise MeasurementError(f"{section} {match.group(1)}: rejection_db not understood") from error
    if BASE not in found or len(found) < 2:
        raise MeasurementError("the record needs the runs without a strap and with one")
    for section, runs in found.items():
        if not runs:
            raise MeasurementError(f"strap {section} has no run")
        if set(runs) != set(found[BASE]):
            raise MeasurementError(f"strap {section} has runs {sorted(runs)} against {sorted(found[BASE])}")
    return found


def changes(found: dict[str, dict[str, float]]) -> list[tuple[str, str, float]]:
    return [(strap, run, runs[run] - found[BASE][run]) for strap, runs in found.items() if strap != BASE
            for run in sorted(runs)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.straps", description=__doc__)
    parser.add_argument("record", type=Path)
    args = parser.parse_args(argv)
    try:
        found = read(args.record.read_text())
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    status = 0
    for strap, run, change in changes(found):
        met = abs(change) < MOST_DB
        status |= 0 if met else 1
        print(f"{strap} {run}: {found[BASE][run]:.2f} dB without, {found[strap][run]:.2f} dB with, "
              f"{change:+.2f} dB, {'met' if met else 'missed'} (under {MOST_DB:g} dB)")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
