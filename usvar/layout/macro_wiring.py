"""Wiring of the drawn macro on the nets between its blocks: its flat extraction less the cells' own."""

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from usvar.design.netlist import PARASITIC_FACTOR, plain_capacitance, subcircuits
from usvar.layout.wiring import FLOOR, GROUND, parse
from usvar.measure.records import MeasurementError

TOP = "usvar_biquad"
WIRES = "usvar_wires"
SUPPLIES = ("vdd", GROUND)

# A coupling between two nets of the wire load of at least this much is a capacitor of its
# own; below it, it goes into each net's total to VSS.
COUPLING_THRESHOLD = 1e-15
TOLERANCE = 0.10

# Every net between blocks with at least this much wiring belongs in the wire load.
LEAST_NET = 1e-15

# the wire load's ports in the order of the benches' instance lines, and its headings; a
# wired net that neither names goes last, under a heading of its own
PORTS = ("x1p", "x1n", "outp", "outn", "x2p", "x2n", "lpp", "lpn", "p1e", "p1l", "p1lb", "p2e", "p2l", "p2lb",
         "cmc1", "cmc2", "boost1p", "boost1n", "boost2p", "boost2n",
         "vbp1", "vcp1", "vcn1", "vbn1", "vbp2", "vcp2", "vcn2", "vbn2", "vcmref", "vcmo", "vcmi")
GROUPS = (
    ("summing nodes, from each network's east edge to its OTA's input", ("x1p", "x1n", "x2p", "x2n")),
    ("outputs, to both networks, the CMFB and the pins", ("outp", "outn", "lpp", "lpn")),
    ("phase lines, from the drivers to both networks and both CMFBs", ("p1e", "p1l", "p1lb", "p2e", "p2l", "p2lb")),
    ("CMFB controls, from each CMFB to its OTA", ("cmc1", "cmc2")),
    ("booster joins, each booster output to its cascode gate", ("boost1p", "boost1n", "boost2p", "boost2n")),
    ("bias lines, from the bias to each OTA", ("vbp1", "vcp1", "vcn1", "vbn1", "vbp2", "vcp2", "vcn2", "vbn2")),
    ("references, from the pins or the bias to the networks and both CMFBs", ("vcmref", "vcmo", "vcmi")),
)
OTHERS = "other nets between blocks"


def joining(first: str, second: str) -> tuple[str, str]:
    """The key of a capacitor between two nets, the same either way round."""
    return tuple(sorted((first, second)))


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple[str, ...]


@dataclass(frozen=True)
class Wiring:
    macro: dict[tuple[str, str], float]
    cells: dict[tuple[str, str], float]
    nets: tuple[str, ...]

    def between(self, first: str, second: str) -> float:
        """The macro's wiring between two nets: the macro's capacitance less the cells'."""
        pair = joining(first, second)
        return self.macro.get(pair, 0.0) - self.cells.get(pair, 0.0)

    def touching(self, net: str) -> dict[str, float]:
        """The wiring from a net to every net it touches in the macro or in a cell."""
        others = defaultdict(float)
        for pair in set(self.macro) | set(self.cells):
            if net in pair:
                other = pair[1] if pair[0] == net else pair[0]
                others[other] = self.between(net, other)
        return dict(others)

    def total(self, net: str) -> float:
        """A net's whole wiring. It holds even where the flat netlist names an inner net of a
        cell otherwise than the cell's own extraction does, which moves wiring between the
        rows of touching() alone."""
        return sum(self.touching(net).values())


def instances(text: str, top: str = TOP) -> tuple[list[str], list[Instance]]:
    """Ports and block instances of the top level's schematic, in lower case."""
    cells = subcircuits(text)
    if top not in cells:
        raise MeasurementError(f"the schematic has no subcircuit {top}")
    found = []
    for fields in cells[top].lines:
        if not fields[0].startswith("x"):
            raise MeasurementError(f"{top}: '{' '.join(fields)}' is not a block instance")
        if any("=" in field for field in fields) or len(fields) < 3:
            raise MeasurementError(f"{top}: instance line not understood: {' '.join(fields)}")
        found.append(Instance(fields[0], fields[-1], tuple(fields[1:-1])))
    if not found:
        raise MeasurementError(f"{top} instantiates no block")
    return cells[top].ports, found


def nets_between_blocks(blocks: list[Instance]) -> tuple[str, ...]:
    """Every net that two or more block pins share, the supplies left out, in first-use order."""
    pins = defaultdict(int)
    for instance in blocks:
        for net in instance.nets:
            pins[net] += 1
    return tuple(net for net, count in pins.items() if count > 1 and net not in SUPPLIES)


def cell_capacitance(blocks: list[Instance], extractions: dict[str, str]) -> dict[tuple[str, str], float]:
    """Every instance's own extracted capacitance, on the macro's nets.

    Each port goes onto the net that the instance joins it to, and each inner net under the
    instance's prefix (xota1_foldp), as the flat extraction names them. A capacitor whose two
    ends the top level joins into one net (the booster output and its cascode gate) is a short
    in the macro, so it is left out.
    """
    ports = {}
    for cell, text in extractions.items():
        netlist = subcircuits(text)
        if cell not in netlist:
            raise MeasurementError(f"the extraction of {cell} holds no subcircuit {cell}")
        ports[cell] = netlist[cell].ports

    total = defaultdict(float)
    for instance in blocks:
        if instance.cell not in extractions:
            raise MeasurementError(f"{instance.name}: no extraction of {instance.cell}")
        if len(ports[instance.cell]) != len(instance.nets):
            raise MeasurementError(f"{instance.name}: {len(instance.nets)} pins against the "
                                   f"{len(ports[instance.cell])} ports of the extracted {instance.cell}")
        mapping = dict(zip(ports[instance.cell], instance.nets))
        name, between = parse(extractions[instance.cell])
        if name.lower() != instance.cell:
            raise MeasurementError(f"the extraction of {instance.cell} begins with subcircuit {name}")
        for pair, farads in between.items():
            first, second = (mapping.get(net, f"{instance.name}_{net}") for net in pair)
            if first != second:
                total[joining(first, second)] += farads
    return dict(total)


def wiring(macro: str, schematic: str, extractions: dict[str, str], top: str = TOP) -> Wiring:
    """The macro's wiring from its flat extraction, its LVS schematic and each cell's extraction."""
    name, between = parse(macro)
    if name.lower() != top:
        raise MeasurementError(f"the macro's extraction is subcircuit {name}, not {top}")
    _, blocks = instances(schematic, top)
    return Wiring(between, cell_capacitance(blocks, extractions), nets_between_blocks(blocks))


def wire_load(found: Wiring, nets: list[str], threshold: float = COUPLING_THRESHOLD,
              kept: set[tuple[str, str]] = frozenset()) -> dict[tuple[str, str], float]:
    """The wire load on the given nets: each net's total to VSS, with every coupling between two
    of them of at least the threshold (and every one in kept) as a capacitor of its own."""
    for net in nets:
        if net not in found.nets:
            raise MeasurementError(f"{net.upper()} is not a net between the macro's blocks")
    couplings = set(kept)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            if found.between(first, second) >= threshold:
                couplings.add(joining(first, second))

    load = {pair: found.between(*pair) for pair in couplings}
    for net in nets:
        total = found.total(net)
        if not total > 0:
            raise MeasurementError(f"{net.upper()} holds {-1e15 * total:.4g} fF less in the macro than in its cells, "
                                   "so the cells' extractions are not the ones the macro holds")
        load[joining(net, GROUND)] = total - sum(farads for pair, farads in load.items() if net in pair)
        if not load[joining(net, GROUND)] > 0:
            raise MeasurementError(f"the couplings kept apart on {net.upper()} exceed its {1e15 * total:.4g} fF")
    return load


def read_wires(text: str) -> tuple[list[str], dict[tuple[str, str], float]]:
    """The wire load's nets and its capacitors, summed by the two nets they join."""
    cells = subcircuits(text)
    if WIRES not in cells:
        raise MeasurementError(f"no subcircuit {WIRES}")
    ports = cells[WIRES].ports
    if GROUND not in ports:
        raise MeasurementError(f"{WIRES} has no {GROUND.upper()} port")
    elements = defaultdict(float)
    for fields in cells[WIRES].lines:
        line = " ".join(fields)
        if not fields[0].startswith("c") or len(fields) != 5:
            raise MeasurementError(f"{WIRES}: '{line}' is not a capacitor between two nets")
        # The wiring moves with the kit's parasitic factor, as the extraction's does, so a
        # line that stays at its typical value at wcs and bcs is refused.
        if fields[4] != f"scale={PARASITIC_FACTOR}":
            raise MeasurementError(f"{WIRES}: '{line}' is not scaled by {PARASITIC_FACTOR}")
        first, second = fields[1], fields[2]
        if first not in ports or second not in ports or first == second:
            raise MeasurementError(f"{WIRES}: '{line}' does not join two of its ports")
        farads = plain_capacitance(fields)
        if not 0 < farads < 1e-9:
            raise MeasurementError(f"{WIRES}: '{line}' is no wiring capacitance")
        elements[joining(first, second)] += farads
    if not elements:
        raise MeasurementError(f"{WIRES} holds no capacitor")
    return [port for port in ports if port != GROUND], dict(elements)


def wired(found: Wiring, least: float = LEAST_NET) -> list[str]:
    """The nets between blocks that carry at least the given wiring, in the wire load's order."""
    nets = [net for net in found.nets if found.total(net) >= least]
    return sorted(nets, key=lambda net: PORTS.index(net) if net in PORTS else len(PORTS) + found.nets.index(net))


def left_out(found: Wiring, nets: list[str], least: float = LEAST_NET) -> list[str]:
    """The nets that the macro wires above the least and the wire load lacks."""
    return [net for net in wired(found, least) if net not in nets]


def drift(found: Wiring, wires: str, threshold: float = COUPLING_THRESHOLD) -> list[dict]:
    """Every capacitor of the wire load against the macro's, every one that either side lacks,
    and every net that the macro wires and the load leaves out."""
    nets, elements = read_wires(wires)
    couplings = {pair for pair in elements if GROUND not in pair}
    load = wire_load(found, nets, threshold, couplings)
    rows = [{"nets": (net.upper(), "total"), "macro": found.total(net), "wires": None, "difference": math.inf}
            for net in left_out(found, nets)]
    order = {net: index for index, net in enumerate(nets)}
    for pair in sorted(set(load) | set(elements),
                       key=lambda pair: (GROUND not in pair, *sorted(order.get(net, -1) for net in pair))):
        macro, typed = load.get(pair), elements.get(pair)
        if macro is None or typed is None:
            difference = math.inf
        else:
            difference = (typed - macro) / abs(macro) if macro else math.inf
        rows.append({"nets": named(pair, order), "macro": macro, "wires": typed, "difference": difference})
    return rows


def within(rows: list[dict], tolerance: float = TOLERANCE) -> bool:
    return all(abs(row["difference"]) <= tolerance for row in rows)


def named(pair: tuple[str, str], order: dict[str, int]) -> tuple[str, str]:
    """A capacitor's nets in upper case, in the wire load's port order."""
    return tuple(net.upper() for net in sorted(pair, key=lambda net: order.get(net, len(order))))


def spice_lines(load: dict[tuple[str, str], float], nets: list[str]) -> list[str]:
    """The wire load's capacitors as circuits/usvar_wires.spice writes them, values in fF."""
    order = {net: index for index, net in enumerate(nets)}
    scale = f"scale={PARASITIC_FACTOR}"
    lines = [f"c{net}_wire {net.upper()} VSS {1e15 * load[joining(net, GROUND)]:.4g}f {scale}" for net in nets]
    couplings = sorted((pair for pair in load if GROUND not in pair), key=lambda pair: sorted(map(order.get, pair)))
    for pair in couplings:
        first, second = sorted(pair, key=order.get)
        lines.append(f"c{first}_{second}_wire {first.upper()} {second.upper()} {1e15 * load[pair]:.4g}f {scale}")
    return lines


def wires_file(load: dict[tuple[str, str], float], nets: list[str], command: str) -> str:
    """circuits/usvar_wires.spice: the ports in the order of GROUPS, each group's capacitors
    under its heading, a coupling with the group of its first net."""
    known = {net: label for label, group in GROUPS for net in group}
    order = {net: index for index, net in enumerate(nets)}
    headings, sections = [], defaultdict(list)
    for line in spice_lines(load, nets):
        first = min(line.split()[1:3], key=lambda net: order.get(net.lower(), len(order))).lower()
        label = known.get(first, OTHERS)
        if label not in headings:
            headings.append(label)
        sections[label].append(line)
    headings.sort(key=lambda label: [group[0] for group in GROUPS].index(label) if label != OTHERS else len(GROUPS))
    text = [
        "* Usvar wire loads on the nets between blocks",
        "* Generated from the macro's extraction by",
        f"*   {command}",
        "* do not edit by hand.",
        "",
        "* The load of every bench that runs the blocks apart. Each port is named as the net of",
        "* usvar_biquad that it loads, since the metered copy is wired by those names. Each net",
        "* takes its whole wiring in the drawn macro to VSS, less each coupling of",
        f"* {1e15 * COUPLING_THRESHOLD:g} fF or more to another of these nets, which is a capacitor of its own. Every line",
        "* moves with the kit's cap_cpara, as the extraction's plain capacitors do. make",
        "* macro-wires holds each within 10% of the extraction and fails on a net that the macro",
        f"* wires with {1e15 * LEAST_NET:g} fF or more and this file leaves out.",
        f".subckt {WIRES} {' '.join(net.upper() for net in nets)} VSS",
    ]
    for label in headings:
        text += ["", f"* {label}", *sections[label]]
    text += ["", f".ends {WIRES}"]
    return "\n".join(text) + "\n"


def _femto(farads: float | None) -> str:
    return "-" if farads is None else f"{1e15 * farads:.3f}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.macro_wiring", description=__doc__.splitlines()[0])
    parser.add_argument("macro", type=Path, help="the macro's flat extraction (build/extracted/usvar_biquad.spice)")
    parser.add_argument("--schematic", type=Path, default=Path("circuits/usvar_biquad.spice"),
                        help="the macro's LVS schematic")
    parser.add_argument("--cells", type=Path, default=Path("build/extracted"),
                        help="folder of the cells' own extractions, one CELL.spice each")
    parser.add_argument("--wires", type=Path, help="the wire load to hold to the macro")
    parser.add_argument("--write", type=Path, help="write the wire load of every wired net to this file")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest relative drift of a capacitor")
    parser.add_argument("--threshold-ff", type=float, default=1e15 * COUPLING_THRESHOLD,
                        help="least coupling between two nets of the wire load that is a capacitor of its own")
    args = parser.parse_args(argv)
    threshold = 1e-15 * args.threshold_ff
    try:
        schematic = args.schematic.read_text()
        _, blocks = instances(schematic)
        extractions = {cell: (args.cells / f"{cell}.spice").read_text() for cell in {block.cell for block in blocks}}
        found = wiring(args.macro.read_text(), schematic, extractions)
        wires = None if args.wires is None else args.wires.read_text()
        if wires is None:
            nets = wired(found)
            for net in sorted(set(found.nets) - set(nets)):
                print(f"note: {net.upper()} has {1e15 * found.total(net):.3g} fF of wiring of its own in the macro, "
                      f"under {1e15 * LEAST_NET:g} fF, so it is left out of the load", file=sys.stderr)
        else:
            nets = read_wires(wires)[0]
        load = wire_load(found, nets, threshold)
        rows = None if wires is None else drift(found, wires, threshold)
        if args.write is not None:
            command = f"python3 -m usvar.layout.macro_wiring {args.macro} --write {args.write}"
            args.write.write_text(wires_file(load, nets, command))
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # each net's wiring to VSS and to every other net, largest first
    print(f"{'net':<10} {'to':<24} {'macro_fF':>10} {'cells_fF':>10} {'wiring_fF':>10}")
    for net in found.nets:
        touching = found.touching(net)
        for other in sorted(touching, key=lambda other: (other != GROUND, -abs(touching[other]))):
            if other != GROUND and abs(touching[other]) < FLOOR:
                continue
            pair = joining(net, other)
            print(f"{net.upper():<10} {other.upper():<24} {_femto(found.macro.get(pair, 0.0)):>10} "
                  f"{_femto(found.cells.get(pair, 0.0)):>10} {_femto(touching[other]):>10}")
        print(f"{net.upper():<10} {'total':<24} {'':>10} {'':>10} {_femto(found.total(net)):>10}")

    print()
    print(f"* {WIRES} from the macro's extraction, couplings of at least {args.threshold_ff:g} fF apart")
    for line in spice_lines(load, nets):
        print(line)
    if rows is None:
        return 0

    print()
    print(f"{'capacitor':<18} {'macro_fF':>10} {'wires_fF':>10} {'drift':>8}  status")
    for row in rows:
        met = abs(row["difference"]) <= args.tolerance
        drifted = "-" if math.isinf(row["difference"]) else f"{100 * row['difference']:.1f}%"
        if row["nets"][1] == "total":
            verdict = f"missed (wired in the macro, left out of {WIRES})"
        else:
            verdict = f"{'met' if met else 'missed'} (within {100 * args.tolerance:g}%)"
        print(f"{' '.join(row['nets']) if row['nets'][1] == 'total' else ' to '.join(row['nets']):<18} "
              f"{_femto(row['macro']):>10} {_femto(row['wires']):>10} {drifted:>8}  {verdict}")
    return 0 if within(rows, args.tolerance) else 1


if __name__ == "__main__":
    raise SystemExit(main())
