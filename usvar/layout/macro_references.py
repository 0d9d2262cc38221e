"""Charge that each phase change puts on the macro's references from all six clock lines, and what it leaves at the sampling instant.

Every line swings the full supply at each phase change, so a reference takes VDD times
the couplings of the rising lines less those of the falling ones, and the change back
takes it off again. The kick lands on the reference's decoupling and decays through its
source until the clearing branches sample the reference at the end of the phase. We
hold the charge and the residue directly, so that a reference routed beside a late line
fails, and print the residue's differential share through the branches' ratio mismatch.
"""

import argparse
import math
import sys
from pathlib import Path

from usvar.layout.phase_charge import FALLING, PHASE_S, RISING, charges
from usvar.layout.references import CLOCKS, REFERENCES, couplings
from usvar.layout.wiring import capacitances
from usvar.measure.records import MeasurementError

CHARGE_BOUND = 6e-15
LEFT_BOUND = 30e-6

# The decoupling that the port table asks of each pin, the bench fixture's. VCMREF is made
# inside the bias and has no pin: it sits on the CMFB reference diode (xcmref, 3.3 uA, whose
# gm over its current is at least 10 /V, so at most 30 kohm) and only its own extracted
# capacitance, which leaves out the gates and so makes the kick larger than it is.
DECOUPLING = {
    "VCMO": (10e3, 20e-12, "10 kohm (the 20 k / 20 k divider) with 20 pF to VSS at the pin"),
    "VCMI": (500.0, 20e-12, "500 ohm with 20 pF to VSS at the pin"),
    "VCMREF": (30e3, None, "the reference diode's 30 kohm and its own wiring"),
}

# Three sigma of the smallest branch (b, 0.79029 pF) against C1 (34.1957 pF), P half against
# N half, at cap_cmim's 1%/sqrt(um2) and its 1.5 fF/um2.
AREA_F_PER_UM2 = 1.5e-15
MISMATCH = 3 * math.sqrt(2) * 0.01 * math.sqrt(AREA_F_PER_UM2 / 0.79029e-12 + AREA_F_PER_UM2 / 34.1957e-12)


def residues(text: str, vdd: float = 1.2) -> list[dict]:
    """Each reference's charge at the change into phase 2, its step and what is left at sampling."""
    name, found = couplings(text)
    if name != "usvar_biquad":
        raise MeasurementError(f"{name}: the reference record is made on the macro usvar_biquad")
    _, ground, coupling = capacitances(text)
    rows = []
    for reference, charge in charges(found, vdd).items():
        resistance, capacitance, decoupling = DECOUPLING[reference]
        if capacitance is None:
            capacitance = ground.get(reference.lower(), 0.0) + coupling.get(reference.lower(), 0.0)
            if not capacitance > 0:
                raise MeasurementError(f"{reference} has no extracted capacitance")
        step = charge / capacitance
        left = step * math.exp(-PHASE_S / (resistance * capacitance))
        rows.append({"reference": reference, "charge": charge, "capacitance": capacitance, "step": step,
                     "left": left, "share": left * MISMATCH, "decoupling": decoupling,
                     "lines": {clock: found[(clock, reference)] for clock in CLOCKS},
                     "met": abs(charge) <= CHARGE_BOUND and abs(left) <= LEFT_BOUND})
    return sorted(rows, key=lambda row: REFERENCES.index(row["reference"]))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.macro_references", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's flat netlist of the macro")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply, V")
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        parser.error("--vdd must be positive")
    try:
        rows = residues(args.netlist.read_text(), args.vdd)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    edges = {clock: "rises" for clock in RISING} | {clock: "falls" for clock in FALLING}
    print(f"{'clock':<6} {'into phase 2':<13} " + " ".join(f"{row['reference'] + '_fF':>10}" for row in rows))
    for clock in CLOCKS:
        print(f"{clock:<6} {edges[clock]:<13} " + " ".join(f"{row['lines'][clock] * 1e15:>10.3f}" for row in rows))

    print()
    print(f"{'reference':<9} {'charge_fC':>10} {'decoupling_pF':>13} {'step_uV':>9} {'left_uV':>9} "
          f"{'differential_uV':>15}  status")
    for row in rows:
        print(f"{row['reference']:<9} {row['charge'] * 1e15:>10.4f} {row['capacitance'] * 1e12:>13.4g} "
              f"{row['step'] * 1e6:>9.2f} {row['left'] * 1e6:>9.3f} {row['share'] * 1e6:>15.4f}  "
              f"{'met' if row['met'] else 'missed'} (at most {CHARGE_BOUND * 1e15:g} fC and {LEFT_BOUND * 1e6:g} uV)")

    print()
    for row in rows:
        print(f"{row['reference']}: {row['charge'] * 1e15:.4f} fC at each change into phase 2 (the other sign back), "
              f"{row['left'] * 1e6:.3f} uV left {PHASE_S * 1e9:g} ns later on {row['decoupling']}, "
              f"{row['share'] * 1e6:.4f} uV of it differential at {100 * MISMATCH:.3f}% ratio mismatch (three sigma)")
    return 0 if all(row["met"] for row in rows) else 1


if __name__ == "__main__":
    raise SystemExit(main())
