"""Extracted wiring capacitance of each differential pair of the drawn core, against its partner."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from usvar.netlist import value
from usvar.records import MeasurementError

# matched nets agree within this fraction of the smaller one
BALANCE = 0.02
GROUND = "vss"

PAIRS = {
    "usvar_ota": [("IN", "INP", "INN"), ("FOLD", "FOLDP", "FOLDN"), ("CASCODE", "CASCODEP", "CASCODEN"),
                  ("BOOST", "BOOSTP", "BOOSTN"), ("BOOST mirror", "BOOSTPM", "BOOSTNM"),
                  ("BOOST source", "BOOSTPS", "BOOSTNS"), ("LOAD", "LOADP", "LOADN"), ("OUT", "OUTP", "OUTN")],
    "usvar_cmfb": [("OUT", "OUTP", "OUTN"), ("set A top", "RAPT", "RANT"), ("set A bottom", "RAPB", "RANB"),
                   ("set B top", "RBPT", "RBNT"), ("set B bottom", "RBPB", "RBNB")],
}


def capacitances(text: str) -> tuple[str, dict[str, float], dict[str, float]]:
    """Subcircuit name, and each net's capacitance to ground and its coupling to other nets (F).

    VSS is also the substrate node of Magic's extraction. Only the extracted wiring
    capacitors are summed, so cap_cmim and the transistors are left out.
    """
    name = None
    ground, coupling = defaultdict(float), defaultdict(float)
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise MeasurementError("a .subckt line without a name")
            name = fields[1]
            continue
        if fields[0][0] not in "cC":
            continue
        if len(fields) != 4:
            raise MeasurementError(f"capacitor line not understood: {line.strip()}")
        first, second = fields[1].lower(), fields[2].lower()
        try:
            farads = value(fields[3])
        except (ValueError, KeyError) as error:
            raise MeasurementError(f"capacitor value not understood: {line.strip()}") from error
        if farads < 0 or first == second:
            raise MeasurementError(f"capacitor line not understood: {line.strip()}")
        count += 1
        for net, other in ((first, second), (second, first)):
            if other == GROUND:
                ground[net] += farads
            else:
                coupling[net] += farads
    if name is None:
        raise MeasurementError("no .subckt in the netlist")
    if count == 0:
        raise MeasurementError(f"{name} holds no extracted capacitor")
    return name, dict(ground), dict(coupling)


def balance(text: str) -> tuple[str, list[dict]]:
    name, ground, coupling = capacitances(text)
    if name not in PAIRS:
        raise MeasurementError(f"no pairs known for {name}")
    rows = []
    for label, positive, negative in PAIRS[name]:
        row = {"pair": label, "nets": (positive, negative)}
        for key, net in (("p", positive), ("n", negative)):
            lower = net.lower()
            if lower not in ground and lower not in coupling:
                raise MeasurementError(f"{name}: net {net} has no extracted capacitance")
            row[key] = (ground.get(lower, 0.0), coupling.get(lower, 0.0))
        totals = sum(row["p"]), sum(row["n"])
        if min(totals) <= 0:
            raise MeasurementError(f"{name}: pair {label} has no capacitance")
        row["mismatch"] = (totals[0] - totals[1]) / min(totals)
        rows.append(row)
    return name, rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.wiring", description=__doc__.splitlines()[0])
    parser.add_argument("netlists", type=Path, nargs="+", help="Magic's netlists of the drawn cells")
    args = parser.parse_args(argv)
    try:
        results = [balance(path.read_text()) for path in args.netlists]
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    print(f"{'cell':<11} {'pair':<13} {'nets':<18} {'total_fF':>17} {'to_VSS_fF':>15} {'coupling_fF':>15} "
          f"{'mismatch':>9}  status")
    for name, rows in results:
        for row in rows:
            met = abs(row["mismatch"]) <= BALANCE
            status |= 0 if met else 1
            p, n = (tuple(part * 1e15 for part in row[key]) for key in ("p", "n"))
            nets = "/".join(row["nets"])
            print(f"{name:<11} {row['pair']:<13} {nets:<18} {f'{sum(p):.3f} {sum(n):.3f}':>17} "
                  f"{f'{p[0]:.3f} {n[0]:.3f}':>15} {f'{p[1]:.3f} {n[1]:.3f}':>15} "
                  f"{100 * row['mismatch']:>8.2f}%  {'met' if met else 'missed'} (within {100 * BALANCE:g}%)")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
