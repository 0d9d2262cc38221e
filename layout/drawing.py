# Drawing helpers shared by the Usvar layout scripts
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def um(value):
    return int(round(value * 1000 / 5)) * 5


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = {name: layout.layer(LAYERS[name][0], 2) for name in METALS}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layers[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return cell

    def via(self, x, y, bottom, top):
        """Stacked cuts from bottom metal to top metal (Metal1 to Metal5).

        The end pads are 0.29 um square and merge with the wires they land on. Pads in
        between stand alone, so they are drawn 0.4 um square for the Metal2 and Metal3 area rules.
        """
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            half = 0.145 if level in (first, last) else 0.2
            self.box(METALS[level], x - half, y - half, x + half, y + half)
        for level in range(first, last):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def top_via(self, x, y, bottom="Metal4"):
        """TopVia1 down to a via stack, with the TopMetal1 pad the deck needs."""
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer="TopMetal1",
                   vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)

    def poly_contact(self, x, y):
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def label(self, layer, x, y, name, size=0.29):
        self.cell.shapes(self.pins[layer]).insert(
            db.Box(um(x - size / 2), um(y - size / 2), um(x + size / 2), um(y + size / 2)))
        self.cell.shapes(self.pins[layer]).insert(db.Text(name, db.Trans(um(x), um(y))))


# VSS fill

# Each fill layer's stripes on a 5 um pitch: which way they run, their width and their offset
# from the grid (um). Activ and GatPoly stripes alternate, so that no poly crosses an active.
FILL_PITCH = 5.0
FILL_STRIPES = {
    "Activ": ("y", 2.4, 0.0), "GatPoly": ("y", 1.0, 3.3), "Metal1": ("x", 2.5, 0.25),
    "Metal2": ("y", 2.5, 1.0), "Metal3": ("x", 2.5, 2.5), "Metal4": ("y", 2.5, 3.5),
}
FILL_CHAIN = [("Activ", "Metal1", "Cont", 0.16, 5.0), ("GatPoly", "Metal1", "Cont", 0.16, 5.0),
              ("Metal1", "Metal2", "Via1", 0.19, 10.0), ("Metal2", "Metal3", "Via2", 0.19, 10.0),
              ("Metal3", "Metal4", "Via3", 0.19, 10.0)]
# how far fill keeps from what is drawn (um), by the drawn layer, for each fill layer
FILL_CLEARANCE = {
    "Activ": {"Activ": 1.0, "GatPoly": 1.0, "NWell": 1.5},
    "GatPoly": {"GatPoly": 1.0, "Activ": 1.0},
    "Metal1": {"Metal1": 0.5}, "Metal2": {"Metal2": 0.5}, "Metal3": {"Metal3": 0.5}, "Metal4": {"Metal4": 0.5},
}


def region_of(drawing, layer):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layers[layer])).merged()


def cut_centres(region, step):
    """Cut centres (database units) on a grid at most step apart (um) inside each piece of a region."""
    found = []
    for piece in region.each():
        box = piece.bbox()
        nx, ny = box.width() // um(step) + 1, box.height() // um(step) + 1
        for i in range(nx):
            for j in range(ny):
                x = box.left + (box.width() * (2 * i + 1)) // (2 * nx) // 5 * 5
                y = box.bottom + (box.height() * (2 * j + 1)) // (2 * ny) // 5 * 5
                if piece.inside(db.Point(x, y)):
                    found.append((x, y))
    return found


def crossing_cuts(lower, upper, size, step):
    """Square cuts where two regions overlap, spread at most step apart (um)."""
    found = db.Region()
    for x, y in cut_centres((lower & upper).sized(-um(size / 2 + 0.1)), step):
        found.insert(db.Box(x - um(size / 2), y - um(size / 2), x + um(size / 2), y + um(size / 2)))
    return found


def cleaned(region, half_width):
    """A fill layer without parts narrower than twice half_width, pieces under 1 um2, or two
    edges that face each other across less than 0.3 um. Pieces left between keep-outs that
    touch at a corner face each other across the corner's gap, and they are cut back."""
    found = region.merged()
    for _ in range(4):
        found = found.sized(-half_width).sized(half_width)
        found = db.Region([piece for piece in found.each() if piece.area() >= um(1.0) * um(1.0)])
        close = found.space_check(um(0.3))
        if close.is_empty():
            return found
        cuts = db.Region()
        for pair in close.each():
            box = pair.bbox().enlarged(um(0.3), um(0.3))
            cuts.insert(db.Box(box.left // 5 * 5, box.bottom // 5 * 5, -(-box.right // 5) * 5, -(-box.top // 5) * 5))
        found = found - cuts
    raise AssertionError(f"fill still too close near {close.bbox()}")


def vss_fill(drawing, area, layers, seeds, mirror=False, clearance=None):
    """A VSS mesh of stripes over area (a Region in database units, or one for each layer) on the given layers, clear
    of what the cell already holds, joined layer to layer where the stripes cross and down onto
    the VSS shapes in seeds (layer: Region) through the cut above each.

    Each active and poly stripe is cut to within 6 um of a contact, as the latch-up rules ask.
    Every piece that the cuts do not reach VSS from a seed is dropped, so that no fill floats.
    With mirror, area is the left half and the fill is drawn with its image about x = 0.
    Returns the fill drawn on each layer.
    """
    clearance = clearance or FILL_CLEARANCE
    areas = area if isinstance(area, dict) else {layer: area for layer in layers}
    box = db.Region()
    for region in areas.values():
        box += region
    box = box.bbox()
    pitch = um(FILL_PITCH)
    fill = {}
    for layer in layers:
        along, width, offset = FILL_STRIPES[layer]
        stripes = db.Region()
        if along == "y":
            start = (box.left // pitch - 1) * pitch + um(offset)
            for x in range(start, box.right, pitch):
                stripes.insert(db.Box(x, box.bottom, x + um(width), box.top))
        else:
            start = (box.bottom // pitch - 1) * pitch + um(offset)
            for y in range(start, box.top, pitch):
                stripes.insert(db.Box(box.left, y, box.right, y + um(width)))
        keep = db.Region()
        for drawn, distance in clearance[layer].items():
            keep += region_of(drawing, drawn).sized(um(distance))
        # Keep-outs closer than 0.6 um are joined, so that the pieces left between them never
        # face each other across less than the layer's spacing.
        keep = keep.merged().sized(um(0.3)).sized(-um(0.3))
        fill[layer] = cleaned((stripes & areas[layer]) - keep, um(0.15))

    cuts = {}
    for lower, upper, cut, size, step in FILL_CHAIN:
        if lower in fill and upper in fill:
            cuts[(lower, upper)] = (cut, crossing_cuts(fill[lower], fill[upper], size, step))
    for layer in ("Activ", "GatPoly"):
        if layer in fill and (layer, "Metal1") in cuts:
            cut, contacts = cuts[(layer, "Metal1")]
            fill[layer] = cleaned(fill[layer] & contacts.sized(um(1.0), um(5.9), 2), um(0.2))
            cuts[(layer, "Metal1")] = (cut, contacts.inside(fill[layer].sized(-um(0.07))))

    # down onto the seeds, then through the mesh, until nothing more joins
    joined = {layer: db.Region() for layer in fill}
    for seed_layer, seed in seeds.items():
        for lower, upper, cut, size, step in FILL_CHAIN:
            for own, other in ((lower, upper), (upper, lower)):
                if own == seed_layer and other in fill and other not in ("Activ", "GatPoly"):
                    found = crossing_cuts(seed, fill[other], size, step)
                    cuts[(seed_layer + " seed", other)] = (cut, found)
                    joined[other] += fill[other].interacting(found)
    while True:
        before = sum(region.area() for region in joined.values())
        for (lower, upper), (cut, found) in cuts.items():
            if lower not in fill:
                continue
            live = found.interacting(joined[lower]) + found.interacting(joined[upper])
            joined[lower] = (joined[lower] + fill[lower].interacting(live)).merged()
            joined[upper] = (joined[upper] + fill[upper].interacting(live)).merged()
        if sum(region.area() for region in joined.values()) == before:
            break

    drawn = {}
    for layer, region in joined.items():
        drawn[layer] = region
    for (lower, upper), (cut, found) in cuts.items():
        kept = found.interacting(joined[upper])
        if lower in joined:
            kept = kept.interacting(joined[lower])
        drawn[cut] = drawn.get(cut, db.Region()) + kept
    if "Activ" in joined:
        drawn["pSD"] = joined["Activ"].sized(um(0.03))
    for layer, region in drawn.items():
        if mirror:
            region = region + region.transformed(db.Trans(db.Trans.M90, 0, 0))
        drawing.cell.shapes(drawing.layers[layer]).insert(region)
    return drawn


# Routing of the macro's top level

LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": ("Via1", 0.19), "Metal2": ("Via2", 0.19), "Metal3": ("Via3", 0.19), "Metal4": ("Via4", 0.19),
        "Metal5": ("TopVia1", 0.42), "TopMetal1": ("TopVia2", 0.9)}
# pad of each metal around each cut below and above it (um)
PADS = {("Via1", "Metal1"): 0.29, ("Via1", "Metal2"): 0.29, ("Via2", "Metal2"): 0.29, ("Via2", "Metal3"): 0.29,
        ("Via3", "Metal3"): 0.29, ("Via3", "Metal4"): 0.29, ("Via4", "Metal4"): 0.29, ("Via4", "Metal5"): 0.29,
        ("TopVia1", "Metal5"): 0.62, ("TopVia1", "TopMetal1"): 1.64, ("TopVia2", "TopMetal1"): 1.9,
        ("TopVia2", "TopMetal2"): 2.0}
WIDTH = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.4, "TopMetal1": 1.64,
         "TopMetal2": 2.0}


class Wiring(Drawing):
    def wire(self, layer, x1, y1, x2, y2, width=None):
        half = (width or WIDTH[layer]) / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def stack(self, x, y, bottom, top):
        first, last = LEVELS.index(bottom), LEVELS.index(top)
        for level in range(first, last):
            lower, upper = LEVELS[level], LEVELS[level + 1]
            cut, size = CUTS[lower]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for metal in (lower, upper):
                pad = PADS[(cut, metal)]
                # pads that stand alone between two cuts meet the Metal2 to Metal4 area rule
                if metal not in (bottom, top) and metal in ("Metal2", "Metal3", "Metal4"):
                    pad = 0.4
                self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def path(self, net, points, layers):
        """A Manhattan path through points, each segment on its own layer, stacked at the bends."""
        for (x1, y1), (x2, y2), layer in zip(points, points[1:], layers):
            self.wire(layer, x1, y1, x2, y2)
        for (x, y), before, after in zip(points[1:-1], layers, layers[1:]):
            if before != after:
                low, high = sorted((before, after), key=LEVELS.index)
                self.stack(x, y, low, high)

    def cut(self, x, y, cut):
        """A single cut with the pad above it only, landing on a port or ring of its own."""
        if cut == "TopVia2":
            self.box(cut, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            self.box("TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
            return
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal5", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def labelled_ports(layout, cell):
    """Each labelled port of a cell: its net, metal, the metal shape under its label and the label's point."""
    found = []
    for name in LEVELS:
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        for text in cell.shapes(layout.layer(LAYERS[name][0], 2)).each():
            if text.is_text():
                where = text.text.trans.disp.to_p()
                for piece in shapes.interacting(db.Region(db.Box(where, where).enlarged(1, 1))).each():
                    found.append((text.text_string, name, piece.bbox(), where))
    return found


def open_summing_shapes(layout, cell, ports, plates=False):
    """A cell's shapes on the given ports' nets, and with plates on every MIM top plate's net
    but VSS, that its own TopMetal2 leaves open, traced flat over poly and metal in its frame."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(copy, flat, []))
    conductors = ["GatPoly"] + LEVELS
    regions = {name: l2n.make_layer(copy.layer(*LAYERS[name]), name) for name in conductors}
    for cut, lower, upper in zip(("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"), conductors, conductors[1:]):
        via = l2n.make_layer(copy.layer(*LAYERS[cut]), cut)
        for pair in ((via, via), (regions[lower], via), (via, regions[upper])):
            l2n.connect(*pair)
    for region in regions.values():
        l2n.connect(region)
    l2n.extract_netlist()

    def net(metal, point):
        found = l2n.probe_net(regions[metal], point)
        if found is None:
            raise AssertionError(f"{cell.name} has no {metal} at {point}")
        return found

    labels = labelled_ports(layout, cell)
    probes = [(metal, point) for name, metal, box, point in labels if name in ports]
    if plates:
        mim = db.Region(flat.begin_shapes_rec(copy.layer(*LAYERS["MIM"]))).merged()
        top = db.Region(flat.begin_shapes_rec(copy.layer(*LAYERS["TopMetal1"])))
        probes += [("TopMetal1", next((db.Region(piece) & top).each()).bbox().center()) for piece in mim.each()]
    vss = {net(metal, point).cluster_id for name, metal, box, point in labels if name == "VSS"}
    nets = {found.cluster_id: found for found in (net(*probe) for probe in probes) if found.cluster_id not in vss}
    shapes = db.Region()
    for found in nets.values():
        for name in conductors[:-1]:
            shapes += l2n.shapes_of_net(found, regions[name], True)
    return shapes - db.Region(flat.begin_shapes_rec(copy.layer(*LAYERS["TopMetal2"])))
