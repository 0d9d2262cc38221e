"""Net charge that each phase change couples from the clock lines onto the references, and what it leaves.

At the change from phase 1 to phase 2, P1E and P1L fall while P1LB rises, and P2E and P2L
rise while P2LB falls. Each line swings the full supply, so the charge put on a reference
is VDD times the couplings of the rising lines less those of the falling lines; the
change back puts the same charge with the other sign. The early lines match between the
phases, so what is left comes from the late lines, which cannot match because the
switches that touch VCMO belong to one phase by the topology.

The kick lands on the reference's own decoupling and decays through its source
resistance, and the clearing branches sample VCMO at the end of the phase that the change
began, one phase width later.
"""

import argparse
import math
import sys
from pathlib import Path

from usvar.layout.references import couplings
from usvar.measure.records import MeasurementError

RISING = ("P1LB", "P2E", "P2L")
FALLING = ("P1E", "P1L", "P2LB")

# the bench fixture's references: VCMO from a 20 k / 20 k divider, VCMI from 500 ohm, each on 20 pF
SOURCES = {"VCMO": (10e3, 20e-12), "VCMI": (500.0, 20e-12)}
PHASE_S = 471e-9


def charges(found: dict[tuple[str, str], float], vdd: float) -> dict[str, float]:
    """Charge in C that the change from phase 1 to phase 2 puts on each reference."""
    references = sorted({reference for _, reference in found})
    result = {}
    for reference in references:
        lines = {clock: found.get((clock, reference)) for clock in (*RISING, *FALLING)}
        missing = [clock for clock, value in lines.items() if value is None]
        if missing:
            raise MeasurementError(f"no coupling of {', '.join(missing)} to {reference} was read")
        result[reference] = vdd * (sum(lines[clock] for clock in RISING) - sum(lines[clock] for clock in FALLING))
    return result


def left_at_sampling(charge: float, reference: str, phase: float = PHASE_S) -> tuple[float, float]:
    """The reference's step right after the change and what is left of it one phase later, in V."""
    if reference not in SOURCES:
        raise MeasurementError(f"no source resistance and decoupling are known for {reference}")
    resistance, capacitance = SOURCES[reference]
    step = charge / capacitance
    return step, step * math.exp(-phase / (resistance * capacitance))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.phase_charge", description=__doc__)
    parser.add_argument("netlists", nargs="+", help="Magic's netlist of a drawn cell, as CELL.spice or CELL.spice:COUNT "
                                                    "for a cell the biquad holds COUNT times")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply, V")
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        parser.error("--vdd must be positive")

    totals: dict[str, float] = {}
    rows = []
    try:
        for entry in args.netlists:
            path, _, count = entry.partition(":")
            copies = int(count) if count else 1
            if copies < 1:
                raise MeasurementError(f"{entry}: the count must be at least 1")
            name, found = couplings(Path(path).read_text())
            for reference, charge in charges(found, args.vdd).items():
                rows.append((name, copies, reference, charge))
                totals[reference] = totals.get(reference, 0.0) + copies * charge
    except (OSError, ValueError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{'cell':<15} {'copies':>6} {'reference':<9} {'charge_fC':>10} {'step_uV':>9} {'left_uV':>9}")
    for name, copies, reference, charge in rows:
        voltages = "        -         -"
        if reference in SOURCES:
            step, left = left_at_sampling(charge, reference)
            voltages = f"{step * 1e6:>9.2f} {left * 1e6:>9.3f}"
        print(f"{name:<15} {copies:>6} {reference:<9} {charge * 1e15:>10.3f} {voltages}")
    print()
    for reference, charge in sorted(totals.items()):
        if reference in SOURCES:
            step, left = left_at_sampling(charge, reference)
            print(f"biquad {reference}: {charge * 1e15:.3f} fC at each change from phase 1 to phase 2 (the other sign back), "
                  f"a step of {step * 1e6:.2f} uV on {SOURCES[reference][1] * 1e12:g} pF, {left * 1e6:.3f} uV left "
                  f"{PHASE_S * 1e9:g} ns later at the sampling instant")
        else:
            print(f"biquad {reference}: {charge * 1e15:.3f} fC at each change from phase 1 to phase 2 (the other sign back)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
