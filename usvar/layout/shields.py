"""Shield cover of the macro's summing nodes and the balance of its differential routes, traced from the GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from usvar.measure.records import MeasurementError

# the conductors, bottom up, and the cut between each and the next
CONDUCTORS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
              "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
CUTS = {"Cont": ((6, 0), "GatPoly", "Metal1"), "Via1": ((19, 0), "Metal1", "Metal2"), "Via2": ((29, 0), "Metal2", "Metal3"),
        "Via3": ((49, 0), "Metal3", "Metal4"), "Via4": ((66, 0), "Metal4", "Metal5"),
        "TopVia1": ((125, 0), "Metal5", "TopMetal1"), "TopVia2": ((133, 0), "TopMetal1", "TopMetal2")}
MIM = (36, 0)
# the cells whose MIM top plates are summing nodes or switched onto one
NETWORKS = ("usvar_network1", "usvar_network2")
PIN = 2
SUMMING = ("X1P", "X1N", "X2P", "X2N")
PAIRS = (("X1P", "X1N"), ("X2P", "X2N"), ("INP", "INN"), ("OUTP", "OUTN"), ("LPP", "LPN"),
         ("BOOST1P", "BOOST1N"), ("BOOST2P", "BOOST2N"))
TOLERANCE = 0.02


class Traced:
    """The macro's metal traced flat into nets, each net reached by a point on one of its shapes."""

    def __init__(self, path: Path, cell: str):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such GDS")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise MeasurementError(f"{path}: not a readable GDS ({error})") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise MeasurementError(f"{path}: no cell {cell}")
        self.dbu = self.layout.dbu
        self.mim = db.Region()
        for instance in self.top.each_inst():
            if instance.cell.name in NETWORKS:
                plates = db.Region(instance.cell.begin_shapes_rec(self.layout.layer(*MIM)))
                self.mim += plates.transformed(instance.cplx_trans)
        if self.mim.is_empty():
            raise MeasurementError(f"{path}: no MIM in {', '.join(NETWORKS)}")
        self.mim.merge()
        self.texts = []
        for name, spec in CONDUCTORS.items():
            index = self.layout.find_layer(spec[0], PIN)
            if index is not None:
                self.texts += [(shape.text_string, name, shape.text.trans.disp.to_p())
                               for shape in self.top.shapes(index).each() if shape.is_text()]
        self.own = {name: db.Region(self.top.shapes(self.layout.layer(*spec))) for name, spec in CONDUCTORS.items()}
        # flat, so that every net is one net of the top cell
        self.top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        for name, spec in CONDUCTORS.items():
            self.regions[name] = self.l2n.make_layer(self.layout.layer(*spec), name)
        for name, (spec, lower, upper) in CUTS.items():
            cut = self.l2n.make_layer(self.layout.layer(*spec), name)
            self.l2n.connect(cut)
            self.l2n.connect(self.regions[lower], cut)
            self.l2n.connect(cut, self.regions[upper])
        for region in self.regions.values():
            self.l2n.connect(region)
        self.l2n.extract_netlist()
        self.plates = db.Region(self.top.begin_shapes_rec(self.layout.layer(*CONDUCTORS["TopMetal1"])))

    def labels(self) -> dict[str, tuple[str, db.Point]]:
        """Each net labelled in the top cell as drawn: the metal and point of its label. A name
        labelled at two points must be one net there."""
        found = {}
        for text, layer, point in self.texts:
            found.setdefault(text, []).append((layer, point))
        nets = {}
        for text, places in found.items():
            traced = {self.net(layer, point).cluster_id for layer, point in places}
            if len(traced) != 1:
                raise MeasurementError(f"{text} is labelled on {len(traced)} separate nets")
            nets[text] = places[0]
        return nets

    def net(self, layer: str, point: db.Point):
        found = self.l2n.probe_net(self.regions[layer], point)
        if found is None:
            raise MeasurementError(f"nothing on {layer} under the point ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um")
        return found

    def shapes(self, net, layer: str) -> db.Region:
        return self.l2n.shapes_of_net(net, self.regions[layer], True).merged()

    def top_plates(self) -> list:
        """Every net that holds a MIM top plate: the TopMetal1 over each MIM shape."""
        nets = {}
        for piece in self.mim.each():
            inside = db.Region(piece) & self.plates
            if inside.is_empty():
                raise MeasurementError(f"a MIM plate at {piece.bbox()} has no TopMetal1 over it")
            centre = next(inside.each()).bbox().center()
            net = self.net("TopMetal1", centre)
            nets[net.cluster_id] = net
        return list(nets.values())


def uncovered(traced: Traced, nets: dict, shield: db.Region) -> dict[str, dict[str, float]]:
    """Area (um2) of each net's shapes on each layer that lies outside the shield."""
    found = {}
    for name, net in nets.items():
        for layer in CONDUCTORS:
            area = (traced.shapes(net, layer) - shield).area() * traced.dbu ** 2
            if area > 0:
                found.setdefault(name, {})[layer] = area
    return found


def route_lengths(traced: Traced, net) -> dict[str, float]:
    """Length (um) of a net's routes on each metal in the top cell alone: the long side of every
    box that the macro draws on that net."""
    lengths = {}
    for layer, own in traced.own.items():
        boxes = own.interacting(traced.shapes(net, layer))
        total = sum(max(piece.bbox().width(), piece.bbox().height()) for piece in boxes.each()) * traced.dbu
        if total > 0:
            lengths[layer] = total
    return lengths


def imbalance(first: dict[str, float], second: dict[str, float]) -> dict[str, float]:
    """Each layer's length difference as a fraction of the longer of the two routes."""
    return {layer: abs(first.get(layer, 0.0) - second.get(layer, 0.0)) / max(first.get(layer, 0.0), second.get(layer, 0.0))
            for layer in sorted(set(first) | set(second), key=list(CONDUCTORS).index)}


def check(path: Path, cell: str) -> tuple[list[str], int]:
    traced = Traced(path, cell)
    labels = traced.labels()
    missing = [name for name in ("VSS", *SUMMING, *(net for pair in PAIRS for net in pair)) if name not in labels]
    if missing:
        raise MeasurementError(f"{path}: no label for {', '.join(missing)} in {cell}")
    nets = {name: traced.net(*labels[name]) for name in labels}
    shield = traced.shapes(nets["VSS"], "TopMetal2")
    if shield.is_empty():
        raise MeasurementError(f"{path}: no TopMetal2 on VSS")

    plates = traced.top_plates()
    summing = {name: nets[name] for name in SUMMING}
    ids = {net.cluster_id for net in summing.values()}
    if not ids <= {net.cluster_id for net in plates}:
        raise MeasurementError(f"{path}: a summing node holds no MIM top plate")
    switched = [net for net in plates if net.cluster_id not in ids | {nets["VSS"].cluster_id}]
    for number, net in enumerate(switched):
        summing[f"top plate {number + 1}"] = net

    lines, status = [], 0
    open_area = uncovered(traced, summing, shield)
    lines.append(f"{len(SUMMING)} summing nodes and {len(switched)} top plates switched onto them")
    for name, layers in open_area.items():
        lines.append(f"{name} outside the shield: " + ", ".join(f"{layer} {area:.3f} um2" for layer, area in layers.items()))
        status = 1
    if not open_area:
        lines.append("every summing-node and top-plate shape lies under the VSS TopMetal2")

    lines.append(f"{'pair':<18} {'layer':<10} {'P_um':>9} {'N_um':>9} {'diff':>7}")
    for first, second in PAIRS:
        lengths = route_lengths(traced, nets[first]), route_lengths(traced, nets[second])
        if not lengths[0] and not lengths[1]:
            raise MeasurementError(f"{path}: {first} and {second} have no route in {cell}")
        for layer, fraction in imbalance(*lengths).items():
            verdict = "" if fraction <= TOLERANCE else f"  over {100 * TOLERANCE:g}%"
            status |= 1 if verdict else 0
            lines.append(f"{first + '/' + second:<18} {layer:<10} {lengths[0].get(layer, 0.0):9.2f} "
                         f"{lengths[1].get(layer, 0.0):9.2f} {100 * fraction:6.2f}%{verdict}")
    return lines, status


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.shields", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="usvar_biquad")
    args = parser.parse_args(argv)
    try:
        lines, status = check(args.gds, args.cell)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    raise SystemExit(main())
