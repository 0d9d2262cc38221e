# Usvar switch networks: usvar_network1 and usvar_network2 from the SG13_dev PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, crossing_cuts, um, vss_fill  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", "build/layout")
# A copy for the shield's record: a VDD strap on TopMetal2 at the least spacing from the shield,
# along its top edge over the summing-node tracks ("edge") or beside the branch arrays below it
# ("branch"). Never part of the cell itself.
STRAP = os.environ.get("NETWORK_STRAP", "")

UNIT = 14.8
GAP = 3.4
PITCH = UNIT + GAP
RING = 2.6
ROWS = 12
TRACK = 1.0
CROSS = 0.5
INNER = GAP + RING + 2.0   # first track beyond the ring, clear of its dummies and ties

# Column arrays, mirrored about the cell's vertical axis: whole units and fractional square (um)
# of each half, the column heights from the axis outward, the side of each column's P half
# (-1 left, +1 right), the column whose spare slot takes the fractional square, the rows it
# spans (bottom, top), then the top and bottom plate nets of the P and the N half. Each column
# fills from the top row down, the fractional square next, and spare slots hold dummies.
COLUMNS = {
    "usvar_network1": [
        ("c1", 103, 8.515, (12, 12, 12, 12, 11, 12, 12, 12, 8), (-1, -1, 1, -1, -1, 1, -1, 1, 1), 4, (0, 12),
         ("X1P", "OUTP"), ("X1N", "OUTN")),
        ("a", 17, 2.73, (7, 5, 5), (-1, -1, 1), 1, (5, 12), ("a_top_p", "a_bottom_p"), ("a_top_n", "a_bottom_n")),
    ],
    "usvar_network2": [
        ("c2", 103, 8.515, (12, 11, 12, 8, 12, 12, 12, 12, 12), (-1, -1, -1, 1, 1, -1, 1, -1, 1), 1, (0, 12),
         ("X2P", "LPP"), ("X2N", "LPN")),
        ("c", 33, 9.205, (12, 11, 10), (-1, -1, 1), 1, (0, 12), ("c_top_p", "c_bottom_p"), ("c_top_n", "c_bottom_n")),
    ],
}

# Rows of network 1's stack below a, each two whole units a half at 0.5 (P left) and 1.5 (P
# right) pitches from the axis and the fractional square where it puts the P centroid on the
# axis: name, whole units, fractional square, bottom of the row (um), nets
STACK_ROWS = {
    "usvar_network1": [
        ("b", 2, 9.2, 45.5, ("b_top_p", "b_bottom_p"), ("b_top_n", "b_bottom_n")),
        ("d", 2, 9.34, 0.0, ("d_top_p", "d_bottom_p"), ("d_top_n", "d_bottom_n")),
    ],
    "usvar_network2": [],
}

# Switch devices: NMOS and PMOS width, length and fingers as in the schematic
SWITCHES = {
    "tg_c": ((216, 0.13, 12), (288, 0.13, 32)),
    "nsw_c": ((8, 0.13, 1), None),
    "tg_small": ((18, 0.13, 1), (24, 0.13, 4)),
    "tg_a": ((144, 0.13, 8), (189, 0.13, 21)),
    "nsw_small": ((1, 0.13, 1), None),
    "nsw_a": ((4, 0.13, 1), None),
}

# Switches of each band's left half, the P side, from the axis outward: kind, the net on the
# plate, the other channel net, then the gates (NMOS, PMOS). The right half is the mirror image
# with every net exchanged for its partner.
BANDS = {
    "usvar_network1": {
        "top": [("nsw_a", "a_top_p", "VCMI", "P1E"), ("nsw_a", "a_top_p", "X1P", "P2E"),
                ("nsw_small", "b_top_p", "VCMI", "P1E"), ("nsw_small", "b_top_p", "X1P", "P2E"),
                ("nsw_small", "d_top_p", "VCMI", "P1E"), ("nsw_small", "d_top_p", "X1P", "P2E")],
        "bottom": [("tg_small", "d_bottom_p", "VCMO", "P1L", "P1LB"), ("tg_small", "d_bottom_p", "OUTP", "P2L", "P2LB"),
                   ("tg_small", "b_bottom_p", "INP", "P1L", "P1LB"), ("tg_small", "b_bottom_p", "VCMO", "P2L", "P2LB"),
                   ("tg_a", "a_bottom_p", "VCMO", "P1L", "P1LB"), ("tg_a", "a_bottom_p", "LPP", "P2L", "P2LB")],
    },
    "usvar_network2": {
        "top": [("nsw_c", "c_top_p", "X2P", "P1E"), ("nsw_c", "c_top_p", "VCMI", "P2E")],
        "bottom": [("tg_c", "c_bottom_p", "OUTN", "P1L", "P1LB"), ("tg_c", "c_bottom_p", "VCMO", "P2L", "P2LB")],
    },
}

# Tracks of each side of the left half, nearest the arrays first. A pair of nets shares two
# levels and changes them at the axis, so that the right half carries the mirror image, and
# a VSS track keeps each pair's change of levels from the next pair's.
# The references are kept off the clock lines by a VSS track on each side.
TRACKS = {
    "usvar_network1": {
        "top": [("X1P", "X1N"), "VSS", ("a_top_p", "a_top_n"), "VSS", "b_top_p", "d_top_p", "VSS"],
        "top_outer": ["VSS", "P1E", "VSS", "VCMI", "VSS", "P2E", "VSS"],
        "bottom": [("OUTP", "OUTN"), "VSS", ("d_bottom_p", "d_bottom_n"), "a_bottom_p", "b_bottom_p"],
        "bottom_outer": ["INP", "LPP", "VSS", "P1L", "P1LB", "VSS", "VCMO", "VSS", "P2L", "P2LB", "VDD"],
    },
    "usvar_network2": {
        "top": [("X2P", "X2N"), "VSS", ("c_top_p", "c_top_n"), "VSS"],
        "top_outer": ["VSS", "P1E", "VSS", "VCMI", "VSS", "P2E", "VSS"],
        "bottom": [("LPP", "LPN"), "VSS", ("c_bottom_p", "c_bottom_n")],
        "bottom_outer": ["OUTN", "VSS", "P1L", "P1LB", "VSS", "VCMO", "VSS", "P2L", "P2LB", "VDD"],
    },
}

# Every reset switch couples its own gate to VCMI, and one network's resets all take one phase,
# so short lines of the other phase crossing the VCMI track at the left edge even the two out:
# the phase, the number of lines in each half and how far each reaches past the middle of the
# VCMI track toward the next VSS one, as a fraction of the way
BALANCE = {"usvar_network1": ("P2E", 2, 0.5), "usvar_network2": ("P1E", 2, 0.1)}

PORTS = {
    "usvar_network1": "INP INN OUTP OUTN LPP LPN X1P X1N VCMI VCMO P1E P1L P1LB P2E P2L P2LB VDD VSS",
    "usvar_network2": "OUTP OUTN LPP LPN X2P X2N VCMI VCMO P1E P1L P1LB P2E P2L P2LB VDD VSS",
}

# Network 1's stack: the corridor lines between a and b and between b and d (um above the
# body's bottom): the quiet pair on Metal3, a VSS line, the driven pair on Metal2. The lines
# leave the stack for the channel beside it, quiet ones up and driven ones down.
CORRIDORS = {
    "usvar_network1": [
        {"quiet": ("b_top_p", "b_top_n"), "quiet_y": 69.5, "shield_y": 74.0, "driven": ("a_bottom_p", "a_bottom_n"),
         "driven_y": 78.5},
        {"quiet": ("d_top_p", "d_top_n"), "quiet_y": 24.0, "shield_y": 29.5, "driven": ("b_bottom_p", "b_bottom_n"),
         "driven_y": 34.5},
    ],
    "usvar_network2": [],
}
# channel lines of the left half, their distance from the axis (um) and layer
CHANNEL = {
    "usvar_network1": [("b_top_p", 60.5, "Metal4"), ("d_top_p", 61.5, "Metal4"), ("VSS", 63.0, "Metal3"),
                       ("b_bottom_p", 64.5, "Metal2"), ("a_bottom_p", 65.5, "Metal2")],
    "usvar_network2": [],
}


def image(net):
    """The partner of a differential net, or the net itself."""
    for p, n in (("P", "N"), ("_p", "_n")):
        if net.endswith(p):
            return net[: -len(p)] + n
        if net.endswith(n):
            return net[: -len(n)] + p
    return net


def snap(value):
    return um(value) / 1000


def weight(size):
    return (size / UNIT) ** 2


# Placement

def column_offset(heights, sides, fraction_column, fraction):
    """Offset (pitches) of the first column that puts the P centroid, and so the N one, on the axis."""
    w = weight(fraction)
    total = sum(side * height for side, height in zip(sides, heights)) + w * sides[fraction_column]
    moment = sum(side * height * (j + 1) for j, (side, height) in enumerate(zip(sides, heights)))
    moment += w * sides[fraction_column] * (fraction_column + 1)
    return -moment / total


def box(x, y, width, height):
    """A box from its centre."""
    return (snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))


def column_cells(spec):
    """Live units of a column array (array, half, column, x, y, size) and its spare slots' boxes."""
    name, whole, fraction, heights, sides, fraction_column, (bottom, top), p_nets, n_nets = spec
    assert sum(heights) == whole, name
    offset = column_offset(heights, sides, fraction_column, fraction)
    cells, spares = [], []
    for j, (height, side) in enumerate(zip(heights, sides)):
        distance = snap((offset + j + 1) * PITCH)
        for half, sign in (("P", side), ("N", -side)):
            x = sign * distance
            for index, row in enumerate(range(top - 1, bottom - 1, -1)):
                y = row * PITCH + UNIT / 2
                if index < height:
                    cells.append({"array": name, "half": half, "column": (name, j, half), "x": x, "y": y, "size": UNIT})
                elif index == height and j == fraction_column:
                    cells.append({"array": name, "half": half, "column": (name, j, half), "x": x, "y": y, "size": fraction,
                                  "slot": UNIT})
                else:
                    spares.append(box(x, y, UNIT, UNIT))
    return cells, spares


def row_cells(spec):
    name, whole, fraction, bottom, p_nets, n_nets = spec
    assert whole == 2, name
    y = bottom + UNIT / 2
    # P whole units at -0.5 and +1.5 pitches leave a moment of one pitch for the square to cancel
    x_fraction = snap(PITCH / weight(fraction))
    cells = []
    for half, sign in (("P", 1), ("N", -1)):
        for index, x in enumerate((-0.5 * PITCH, 1.5 * PITCH)):
            cells.append({"array": name, "half": half, "column": (name, index, half), "x": sign * snap(x), "y": y,
                          "size": UNIT})
        cells.append({"array": name, "half": half, "column": (name, 2, half), "x": -sign * x_fraction, "y": y,
                      "size": fraction})
    return cells


def place(name):
    """Every live unit of a network and the spare slots' dummies."""
    cells, spares = [], []
    for spec in COLUMNS[name]:
        found, empty = column_cells(spec)
        cells += found
        spares += empty
    for spec in STACK_ROWS[name]:
        cells += row_cells(spec)
    return cells, spares


def nets_of(name):
    """Top and bottom plate nets of each array and half."""
    found = {}
    for spec in COLUMNS[name]:
        found[(spec[0], "P")], found[(spec[0], "N")] = spec[-2], spec[-1]
    for spec in STACK_ROWS[name]:
        found[(spec[0], "P")], found[(spec[0], "N")] = spec[-2], spec[-1]
    return found


def centroid(cells, array, half):
    """Capacitance-weighted centre (um) of one half of one array, by plate area."""
    chosen = [cell for cell in cells if cell["array"] == array and cell["half"] == half]
    total = sum(cell["size"] ** 2 for cell in chosen)
    return (sum(cell["x"] * cell["size"] ** 2 for cell in chosen) / total,
            sum(cell["y"] * cell["size"] ** 2 for cell in chosen) / total)


def cell_box(cell, slot=False):
    """The unit's MIM, or the slot it stands for when its neighbours are placed (a fractional
    square in a column takes its whole slot, one in a row the row's height)."""
    if not slot or cell["size"] == UNIT:
        size = cell["size"]
        return box(cell["x"], cell["y"], size, size)
    if "slot" in cell:
        return box(cell["x"], cell["y"], cell["slot"], cell["slot"])
    return box(cell["x"], cell["y"], cell["size"], UNIT)


def overlaps(a, b, margin=0.0):
    return a[0] < b[2] + margin and b[0] < a[2] + margin and a[1] < b[3] + margin and b[1] < a[3] + margin


SIDES = ("left", "right", "bottom", "top")


def side_box(source, side, depth):
    """The strip beside one side of a box, from GAP out to GAP + depth."""
    x1, y1, x2, y2 = source
    return {"left": (x1 - GAP - depth, y1, x1 - GAP, y2), "right": (x2 + GAP, y1, x2 + GAP + depth, y2),
            "bottom": (x1, y1 - GAP - depth, x2, y1 - GAP), "top": (x1, y2 + GAP, x2, y2 + GAP + depth)}[side]


def zone_box(source, side):
    """Everything from the side of a box out to a ring dummy and the MIM space beyond it."""
    x1, y1, x2, y2 = source
    reach = GAP + RING + 0.6
    return {"left": (x1 - reach, y1, x1, y2), "right": (x2, y1, x2 + reach, y2),
            "bottom": (x1, y1 - reach, x2, y1), "top": (x1, y2, x2, y2 + reach)}[side]


def dummies(cells, spares):
    """Narrow dummy units at GAP from every side and outer corner of every live unit that has no
    MIM there. Two that would face each other across one gap become one between them, and none
    is drawn where that would be narrower than the kit's least MIM width."""
    slots = [cell_box(cell, slot=True) for cell in cells]
    taken = slots + list(spares)

    # sides
    candidates = []
    for source in slots:
        for side in SIDES:
            if not any(overlaps(zone_box(source, side), other) for other in taken if other != source):
                candidates.append((source, side, side_box(source, side, RING)))
    dummy_of, result, used = {}, [], set()
    for index, (source, side, found) in enumerate(candidates):
        if index in used:
            continue
        partner = next((other for other in range(index + 1, len(candidates))
                        if other not in used and overlaps(found, candidates[other][2], 0.6)), None)
        if partner is None:
            dummy_of[(source, side)] = found
            result.append(found)
            continue
        used.add(partner)
        other_source, other_side, other_found = candidates[partner]
        if side in ("left", "right"):
            edges = sorted([source[2] if side == "right" else source[0],
                            other_source[2] if other_side == "right" else other_source[0]])
            merged = (snap(edges[0] + GAP), max(found[1], other_found[1]), snap(edges[1] - GAP), min(found[3], other_found[3]))
        else:
            edges = sorted([source[3] if side == "top" else source[1], other_source[3] if other_side == "top" else other_source[1]])
            merged = (max(found[0], other_found[0]), snap(edges[0] + GAP), min(found[2], other_found[2]), snap(edges[1] - GAP))
        if merged[2] - merged[0] >= 1.14 and merged[3] - merged[1] >= 1.14:
            dummy_of[(source, side)] = dummy_of[(other_source, other_side)] = merged
            result.append(merged)

    # outer corners, where both sides beside a corner have their dummy
    corners = []
    for source in slots:
        for horizontal, vertical in (("left", "bottom"), ("left", "top"), ("right", "bottom"), ("right", "top")):
            if (source, horizontal) not in dummy_of or (source, vertical) not in dummy_of:
                continue
            across, along = dummy_of[(source, horizontal)], dummy_of[(source, vertical)]
            corner = (across[0], along[1], across[2], along[3])
            if any(overlaps(corner, other, 0.6) for other in taken + result):
                continue
            twin = next((index for index, other in enumerate(corners) if overlaps(corner, other, 0.6)), None)
            if twin is None:
                corners.append(corner)
            elif corners[twin][1] == corner[1] and corners[twin][3] == corner[3]:
                corners[twin] = (min(corner[0], corners[twin][0]), corner[1], max(corner[2], corners[twin][2]), corner[3])
            else:
                raise AssertionError(f"corner dummies {corner} and {corners[twin]} meet")
    return sorted(set(result + corners))


# Drawing

VIA_LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
WIDTH = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.4, "Metal4": 0.3}


class Half(Drawing):
    """The left half of a network, with every routed shape kept by net for the short check."""

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.routes = {}

    def route(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.routes.setdefault(layer, []).append((net, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def hline(self, layer, net, x1, x2, y):
        width = WIDTH[layer]
        self.route(layer, net, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, net, x, y1, y2):
        width = WIDTH[layer]
        self.route(layer, net, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def stack(self, net, x, y, bottom, top):
        """Stacked cuts on the grid, with their pads kept as routes of the net."""
        x, y = snap(x), snap(y)
        super().via(x, y, bottom, top)
        first, last = VIA_LEVELS.index(bottom), VIA_LEVELS.index(top)
        for level in range(first, last + 1):
            half = 0.145 if level in (first, last) else 0.2
            self.routes.setdefault(VIA_LEVELS[level], []).append((net, (x - half, y - half, x + half, y + half)))

    def check(self):
        """No two nets' shapes on one layer touch or come closer than the layer's spacing."""
        for layer, shapes in self.routes.items():
            spacing = 0.24 if layer != "Metal1" else 0.18
            by_net = {}
            for net, found in shapes:
                by_net.setdefault(net, db.Region()).insert(db.Box(um(found[0]), um(found[1]), um(found[2]), um(found[3])))
            nets = sorted(by_net)
            for index, net in enumerate(nets):
                grown = by_net[net].sized(um(spacing))
                for other in nets[index + 1:]:
                    if not (grown & by_net[other]).is_empty():
                        where = (grown & by_net[other]).bbox()
                        raise AssertionError(f"{layer}: {net} and {other} meet near ({where.center().x / 1000:.2f}, "
                                             f"{where.center().y / 1000:.2f})")


class Network:
    """One network: the left half is drawn as one cell and placed with its mirror image."""

    def __init__(self, layout, name):
        self.name = name
        self.layout = layout
        self.half = Half(layout, name + "_half")
        self.top = Drawing(layout, name)
        self.cells, self.spares = place(name)
        self.dummy_boxes = dummies(self.cells, self.spares)
        self.nets = nets_of(name)
        self.live_metal5 = db.Region()
        self.exits = {"top": [], "bottom": []}   # (net, x, y, layer) ends that reach each side's tracks
        self.drops = {"top": [], "bottom": []}
        self.body = (0.0, (ROWS - 1) * PITCH + UNIT)
        left = [cell_box(cell) for cell in self.cells] + self.spares + self.dummy_boxes
        self.outer = min(found[0] for found in left)
        self.edge = snap(self.outer - 0.6 - 4.0)

    # capacitor arrays

    def arrays(self):
        columns = {}
        for cell in self.cells:
            if cell["x"] < 0:
                columns.setdefault(cell["column"], []).append(cell)
        for key, stack in columns.items():
            self.column(key[0], key[2], sorted(stack, key=lambda cell: cell["y"]))

        # dummies on the axis first, then the half's, each tied where its TopMetal1 clears the rest
        half = self.half.cell
        self.metal = db.Region(half.begin_shapes_rec(self.half.layers["TopMetal1"]))
        self.metal += self.metal.transformed(db.Trans(db.Trans.M90, 0, 0))
        self.cuts = db.Region()
        for found in self.spares + self.dummy_boxes:
            if found[0] < 0 < found[2]:
                self.dummy(self.top, found, axis=True)
        for found in self.spares + self.dummy_boxes:
            if found[2] <= 0:
                self.dummy(self.half, found)
    def column(self, array, half, stack):
        cell = self.half
        top_net, bottom_net = self.nets[(array, half)]
        x = stack[0]["x"]
        footprint = max(part["size"] for part in stack) / 2
        for part in stack:
            size = part["size"]
            cell.pcell("cmim", x - size / 2, part["y"] - size / 2, w=f"{size:.3f}u", l=f"{size:.3f}u")

        # bottom plates joined on Metal5, reaching 1.2 um past the lowest unit for the exit
        low = stack[0]["y"] - stack[0]["size"] / 2
        high = stack[-1]["y"] + stack[-1]["size"] / 2
        strip = (x - footprint - 0.6, low - 1.2, x + footprint + 0.6, high + 0.6)
        cell.box("Metal5", *strip)
        self.live_metal5.insert(db.Box(um(strip[0]), um(strip[1]), um(strip[2]), um(strip[3])))
        cell.stack(bottom_net, x, low - 0.8, "Metal4", "Metal5")

        # top plates joined on TopMetal1, the highest unit's plate out above it
        for lower, upper in zip(stack, stack[1:]):
            cell.box("TopMetal1", x - 1.5, lower["y"] + lower["size"] / 2 - 1.0, x + 1.5, upper["y"] - upper["size"] / 2 + 1.0)
        via_y = snap(high + 1.15)
        cell.box("TopMetal1", x - 0.82, high - 1.0, x + 0.82, via_y)
        cell.top_via(snap(x), via_y, "Metal4")
        cell.routes.setdefault("Metal4", []).append((top_net, (snap(x) - 0.145, via_y - 0.1, snap(x) + 0.145, via_y + 0.1)))

        kind = "column" if any(spec[0] == array for spec in COLUMNS[self.name]) else "row"
        self.plate_exit(array, "top", top_net, x, via_y, kind)
        self.plate_exit(array, "bottom", bottom_net, x, low - 0.8, kind)

    def plate_exit(self, array, side, net, x, y, kind):
        """A plate's Metal4 end: straight to its side's tracks, or into the stack's corridor."""
        if array == "a" and side == "bottom":
            self.corridor_stub(net, x, y)
        elif kind == "row" and not (array == "d" and side == "bottom"):
            self.corridor_stub(net, x, y)
        else:
            self.exits[side].append((net, snap(x), y, "Metal4"))

    def dummy(self, cell, found, axis=False):
        """A dummy unit with both plates on VSS: one cut into its top plate, tied on TopMetal1 to a
        TopVia1 on its own Metal5 beyond one end, the first end whose TopMetal1 clears the rest."""
        x1, y1, x2, y2 = found
        cell.box("MIM", x1, y1, x2, y2)
        cell.box("Metal5", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
        cx, cy = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
        ends = {
            "right": ((snap(x2 - 0.57), cy), (snap(x2 + 1.3), cy), (x2, cy - 0.5, x2 + 1.9, cy + 0.5)),
            "left": ((snap(x1 + 0.57), cy), (snap(x1 - 1.3), cy), (x1 - 1.9, cy - 0.5, x1, cy + 0.5)),
            "top": ((cx, snap(y2 - 0.57)), (cx, snap(y2 + 1.3)), (cx - 0.5, y2, cx + 0.5, y2 + 1.9)),
            "bottom": ((cx, snap(y1 + 0.57)), (cx, snap(y1 - 1.3)), (cx - 0.5, y1 - 1.9, cx + 0.5, y1)),
        }
        order = ["top", "bottom"] if axis else ["right", "left", "top", "bottom"]
        for end in order:
            (ix, iy), (ox, oy), tab = ends[end]
            pad = (min(ix, ox) - 0.63, min(iy, iy) - 0.82, max(ix, ox) + 0.63, max(iy, iy) + 0.82) if end in ("right", "left") \
                else (ix - 0.82, min(iy, oy) - 0.63, ix + 0.82, max(iy, oy) + 0.63)
            shape = db.Region(db.Box(um(pad[0]), um(pad[1]), um(pad[2]), um(pad[3])))
            cut = db.Region(db.Box(um(ox - 0.21), um(oy - 0.21), um(ox + 0.21), um(oy + 0.21)))
            images = shape if axis else shape + shape.transformed(db.Trans(db.Trans.M90, 0, 0))
            cut_images = cut if axis else cut + cut.transformed(db.Trans(db.Trans.M90, 0, 0))
            mirrored = shape.transformed(db.Trans(db.Trans.M90, 0, 0))
            if not axis and not (mirrored & shape.sized(um(1.64))).is_empty():
                continue
            if not (self.metal & images.sized(um(1.64))).is_empty() or not (self.cuts & cut_images.sized(um(0.42))).is_empty():
                continue
            cell.box("Vmim", ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
            cell.box("Metal5", *tab)
            cell.box("TopVia1", ox - 0.21, oy - 0.21, ox + 0.21, oy + 0.21)
            cell.box("TopMetal1", *pad)
            self.metal += images
            self.cuts += cut_images
            return
        raise AssertionError(f"no room to tie the dummy at {found}")

    # stack corridors and channel

    def corridor_of(self, net):
        for corridor in CORRIDORS[self.name]:
            for key in ("quiet", "driven"):
                if net in corridor[key]:
                    level = corridor[key + "_y"] + (0 if net == corridor[key][0] else TRACK)
                    return corridor, key, snap(level)
        raise AssertionError(f"{net} has no corridor")

    def corridor_stub(self, net, x, y):
        corridor, key, level = self.corridor_of(net)
        layer = "Metal3" if key == "quiet" else "Metal2"
        self.half.vline("Metal4", net, snap(x), y, level)
        self.half.stack(net, x, level, layer, "Metal4")
        corridor.setdefault("reach", {}).setdefault(net, []).append(snap(x))

    def corridors(self):
        cell = self.half
        channel = {net: (-distance, layer) for net, distance, layer in CHANNEL[self.name]}
        comb = -next((distance for net, distance, _ in CHANNEL[self.name] if net == "VSS"), 0.0)
        for corridor in CORRIDORS[self.name]:
            reach = corridor.get("reach", {})
            for key, layer in (("quiet", "Metal3"), ("driven", "Metal2")):
                for net in corridor[key]:
                    _, _, level = self.corridor_of(net)
                    xs = reach.get(net, [])
                    if net in channel:
                        xs = xs + [channel[net][0]]
                    if xs:
                        cell.hline(layer, net, min(xs), -CROSS, level)
                        corridor.setdefault("lines", set()).add(net)
            cell.hline("Metal3", "VSS", comb, 0.0, corridor["shield_y"])
        for net, distance, layer in CHANNEL[self.name]:
            x = -distance
            if net == "VSS":
                cell.vline("Metal3", "VSS", x, self.body[0] - 1.0, self.body[1] + 1.0)
                for corridor in CORRIDORS[self.name]:
                    # a VSS finger between each driven line and the quiet Metal4 lines that cross it
                    low = min(-d for n, d, l in CHANNEL[self.name] if l == "Metal4") - 0.6
                    cell.hline("Metal3", "VSS", low, x, snap(corridor["driven_y"]))
                for y in (self.body[0] + 5.0, (self.body[0] + self.body[1]) / 2, self.body[1] - 5.0):
                    cell.stack("VSS", x, snap(y), "Metal3", "Metal5")
                continue
            corridor, key, level = self.corridor_of(net)
            if layer == "Metal4":
                cell.stack(net, x, level, "Metal3", "Metal4")
                self.exits["top"].append((net, snap(x), level, "Metal4"))
            else:
                self.exits["bottom"].append((net, snap(x), level, "Metal2"))

    # VSS Metal5 over everything that is not a live plate

    def plate(self):
        top = self.body[1] + GAP + RING + 1.1
        bottom = self.body[0] - GAP - RING - 1.1
        area = db.Region(db.Box(um(self.outer - 1.1), um(bottom), 0, um(top)))
        keepout = self.live_metal5.sized(um(2.2))
        plate = (area - keepout).merged()
        plate = plate.sized(-150).sized(150)
        self.half.cell.shapes(self.half.layers["Metal5"]).insert(plate)
        self.plate_region = plate
        self.plate_top, self.plate_bottom = top, bottom

    # switch bands and tracks

    def levels(self, side):
        """Distance of each inner track from the body, and where the band starts beyond them."""
        found, index = {}, 0
        for entry in TRACKS[self.name][side]:
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                if net == "VSS":
                    found.setdefault("VSS#", []).append(INNER + index * TRACK)
                else:
                    found[net] = INNER + index * TRACK
                index += 1
        return found, INNER + index * TRACK + 0.5

    def Y(self, side, distance):
        return snap(self.body[1] + distance) if side == "top" else snap(self.body[0] - distance)

    def bands(self):
        cell = self.half
        self.level, self.band_inner, self.band_ptap, self.vss_levels = {}, {}, {}, {}
        for side in ("top", "bottom"):
            inner, band_inner = self.levels(side)
            devices = [SWITCHES[switch[0]] for switch in BANDS[self.name][side]]
            tallest = max(spec[0] / spec[2] for pair in devices for spec in pair if spec)
            devices_at = band_inner + 2.0
            ptap_outer = devices_at + tallest + 1.6
            outer_start = ptap_outer + 2.0
            levels = dict(inner)
            vss = levels.pop("VSS#", [])
            for index, net in enumerate(TRACKS[self.name][side + "_outer"]):
                if net == "VSS":
                    vss.append(outer_start + index * TRACK)
                else:
                    levels[net] = outer_start + index * TRACK
            self.level[side], self.band_inner[side], self.vss_levels[side] = levels, band_inner, vss
            self.band_ptap[side] = (band_inner, ptap_outer)

            # tie rows, joined at the left end
            left = self.edge + 1.0
            for distance in (band_inner, ptap_outer):
                y = self.Y(side, distance) if side == "top" else self.Y(side, distance + 1.0)
                cell.pcell("ptap1", left, y, w=f"{-left:.3f}u", l="1u")
                cell.routes.setdefault("Metal1", []).append(("VSS", (left, y, 0.0, y + 1.0)))
            cell.route("Metal1", "VSS", left, self.Y(side, band_inner + 0.5), left + 1.5, self.Y(side, ptap_outer + 0.5))

            # switches from the axis outward, each clear of the plate exits beneath its drops
            # the first one far enough from the axis that its drops leave the pairs' crossings alone
            exits = [x for _, x, _, _ in self.exits[side]]
            x = -20.0
            for kind, near, far, *gates in BANDS[self.name][side]:
                span = self.span(kind)
                start = x - span
                while self.blocked(side, start, span, [near, far], exits):
                    start -= 0.5
                self.switch(side, start, devices_at, kind, [near, far], gates)
                x = start - 2.5

    def span(self, kind):
        nmos, pmos = SWITCHES[kind]
        devices = [nmos] + ([pmos] if pmos else [])
        width = sum(spec[2] * (spec[1] + 0.38) + 0.3 for spec in devices)
        return 1.6 + width + (1.5 + 0.8 + 1.0 if pmos else 0)

    def blocked(self, side, start, span, nets, exits):
        inner = [net for net in self.levels(side)[0] if net != "VSS#"]
        ends = [start, start + span]
        return any(nets[i] in inner and abs(ends[i] - exit_x) < 1.0 for i in (0, 1) for exit_x in exits)

    def switch(self, side, x, base, kind, nets, gates):
        """One summing-node switch or transmission gate from x, the plate's net at its left end."""
        cell = self.half

        def Y(distance):
            return self.Y(side, distance)

        nmos, pmos = SWITCHES[kind]
        devices = [("nmos", nmos, gates[0])] + ([("pmos", pmos, gates[1])] if pmos else [])
        width = {name: spec[2] * (spec[1] + 0.38) + 0.3 for name, spec, _ in devices}
        low = min(spec[0] / spec[2] for _, spec, _ in devices)
        # the far net's line lies nearer the device's foot, away from the gate strap
        levels = (base + max(0.8, 0.75 * low), base + max(0.2, 0.25 * low))
        drops = [snap(x)]
        place = x + 0.8
        strips = {0: [], 1: []}
        for name, (w, l, ng), gate in devices:
            finger = w / ng
            bottom = Y(base) if side == "top" else Y(base + finger)
            if name == "pmos":
                place += 1.5
            cell.pcell(name, place, bottom, w=f"{w}u", l=f"{l}u", ng=str(ng))
            pitch = l + 0.38
            for index in range(ng + 1):
                strips[index % 2].append(place + 0.15 + index * pitch)
            centres = [place + 0.34 + l / 2 + index * pitch for index in range(ng)]
            top = base + finger
            for gx in centres:
                cell.box("GatPoly", gx - l / 2, Y(top), gx + l / 2, Y(top + 0.3))
                cell.box("Cont", gx - 0.08, Y(top + 0.37), gx + 0.08, Y(top + 0.53))
            cell.box("GatPoly", centres[0] - l / 2 - 0.1, Y(top + 0.3), centres[-1] + l / 2 + 0.1, Y(top + 0.6))
            cell.route("Metal1", gate, centres[0] - 0.155, Y(top + 0.295), centres[-1] + 0.155, Y(top + 0.605))
            middle = snap((centres[0] + centres[-1]) / 2)
            cell.stack(gate, middle, Y(top + 0.45), "Metal1", "Metal4")
            self.drops[side].append((gate, middle, Y(top + 0.45), "Metal4"))
            shields = [middle - 0.6, middle + 0.6] if side == "top" and pmos is None else []
            place += width[name]
            if name == "pmos":
                tap = place + 0.8
                cell.pcell("ntap1", tap, bottom, w="1u", l=f"{finger:.3f}u")
                cell.box("NWell", place - width[name] - 0.31, Y(base - 0.31), tap + 1.31, Y(base + finger + 0.31))
                cell.stack("VDD", tap + 0.5, Y(base + finger - 0.5), "Metal1", "Metal4")
                self.drops[side].append(("VDD", snap(tap + 0.5), Y(base + finger - 0.5), "Metal4"))
                place = tap + 1.0
        drops.append(snap(place + 0.8))
        assert abs(drops[1] - x - self.span(kind)) < 0.02, "switch width"

        # VSS on Metal4 beside the gate's line, and beside a reference's, up past the farther of
        # their tracks, so that the early phases meet VCMI only where one line crosses another
        # and each phase does so alike
        if shields:
            tracks = self.level[side]
            ptap = self.band_ptap[side][1] + 0.5
            outer = [tracks[net] for net in nets if tracks[net] > ptap]
            if outer:
                shields.append(drops[1] + 0.6)
            reach = min(distance for distance in self.vss_levels[side] if distance > max([tracks[gates[0]]] + outer))
            for stub in shields:
                stub = snap(stub)
                cell.vline("Metal4", "VSS", stub, Y(base), Y(reach))
                cell.stack("VSS", stub, Y(ptap), "Metal1", "Metal4")
                cell.stack("VSS", stub, Y(reach), "Metal3", "Metal4")

        # channel lines on Metal2, the near net from the left drop and the far net to the right one
        for terminal in (0, 1):
            xs = strips[terminal] + [drops[terminal]]
            cell.hline("Metal2", nets[terminal], min(xs), max(xs), Y(levels[terminal]))
            for strip in strips[terminal]:
                cell.stack(nets[terminal], strip, Y(levels[terminal]), "Metal1", "Metal2")
            cell.stack(nets[terminal], drops[terminal], Y(levels[terminal]), "Metal2", "Metal4")
            self.drops[side].append((nets[terminal], drops[terminal], Y(levels[terminal]), "Metal4"))

    def tracks(self):
        cell = self.half
        ports = PORTS[self.name].split()
        self.track_y = {}
        for side in ("top", "bottom"):
            levels = self.level[side]
            reach = {}
            for net, x, y, layer in self.exits[side] + self.drops[side]:
                level = self.Y(side, levels[net])
                cell.vline(layer, net, x, y, level)
                cell.stack(net, x, level, *sorted((layer, "Metal3"), key=VIA_LEVELS.index))
                reach.setdefault(net, []).append(x)
            paired = {net for entry in TRACKS[self.name][side] if isinstance(entry, tuple) for net in entry}
            for net, distance in levels.items():
                xs = list(reach.get(net, []))
                if net in paired:
                    xs.append(-CROSS)
                if image(net) == net or net in ports or image(net) in ports:
                    xs.append(self.edge + 1.5)
                if image(net) == net:
                    xs.append(0.0)
                y = self.Y(side, distance)
                cell.hline("Metal3", net, min(xs), max(xs), y)
                self.track_y[(side, net)] = y
            for distance in self.vss_levels[side]:
                cell.hline("Metal3", "VSS", self.edge + 1.5, 0.0, self.Y(side, distance))

        # the other phase's crossings of VCMI
        phase, count, reach = BALANCE[self.name]
        levels = self.level["top"]
        beyond = min(distance for distance in self.vss_levels["top"] if distance > levels["VCMI"])
        before = max(distance for distance in self.vss_levels["top"] if distance < levels["VCMI"])
        end = beyond if levels[phase] < levels["VCMI"] else before
        for index in range(count):
            x = snap(self.edge + 6.0 + 2.0 * index)
            cell.stack(phase, x, self.Y("top", levels[phase]), "Metal3", "Metal4")
            cell.route("Metal4", phase, x - 0.1, self.Y("top", levels[phase]), x + 0.1,
                       self.Y("top", levels["VCMI"] + reach * (end - levels["VCMI"])))

        # VSS: a Metal4 line at the left edge joins every VSS track, both tie rows of each band
        # and the plate
        x = snap(self.outer - 0.5)
        ys = []
        for side in ("top", "bottom"):
            for distance in self.vss_levels[side]:
                cell.stack("VSS", x, self.Y(side, distance), "Metal3", "Metal4")
                ys.append(self.Y(side, distance))
            for distance in self.band_ptap[side]:
                cell.stack("VSS", x, self.Y(side, distance + 0.5), "Metal1", "Metal4")
                ys.append(self.Y(side, distance + 0.5))
        cell.vline("Metal4", "VSS", x, min(ys), max(ys))
        for y in (self.body[0] + UNIT / 2, self.body[1] - UNIT / 2):
            cell.stack("VSS", x, snap(y), "Metal4", "Metal5")

    # fill

    def fill(self):
        """VSS fill under the arrays as one mesh: stripes on Activ (p+ on the substrate), GatPoly,
        Metal2 and Metal4 along the columns and on Metal1 and Metal3 across them, each layer joined
        to the next where they cross and Metal4 to the plate. Metal4 lies only under Metal5, so that
        no top plate sees it through a gap, and beside each column's exit. None is drawn near the
        axis, where the pairs change levels."""
        cell = self.half
        drawn = {layer: db.Region(cell.cell.begin_shapes_rec(cell.layers[layer])).merged()
                 for layer in ("Metal1", "Metal2", "Metal3", "Metal4")}
        low, high = self.body[0] - GAP - RING, self.body[1] + GAP + RING
        area = db.Region(db.Box(um(self.outer), um(low), um(-4.0), um(high)))

        def stripes(along, width, pitch, offset=0.0):
            region = db.Region()
            if along == "x":
                y = low + offset
                while y + width <= high:
                    region.insert(db.Box(um(self.outer), um(y), um(-4.0), um(y + width)))
                    y += pitch
            else:
                x = -4.0 - offset - width
                while x >= self.outer:
                    region.insert(db.Box(um(x), um(low), um(x + width), um(high)))
                    x -= pitch
            return region

        def trimmed(region, layer):
            return ((region & area) - drawn[layer].sized(um(0.5))).merged().sized(-um(0.15)).sized(um(0.15))

        layers = {}
        layers["Activ"] = (stripes("y", 2.4, 5.0) & area).merged()
        layers["GatPoly"] = (stripes("y", 1.0, 5.0, 3.3) & area).merged()
        layers["Metal1"] = trimmed(stripes("x", 2.5, 5.0, 0.25), "Metal1")
        layers["Metal2"] = trimmed(stripes("y", 2.5, 5.0, 1.0), "Metal2")
        layers["Metal3"] = trimmed(stripes("x", 2.5, 5.0, 2.5), "Metal3")
        columns = db.Region()
        for x in sorted({part["x"] for part in self.cells if part["x"] < 0 and part["size"] == UNIT}):
            for near, far in ((1.2, 6.0), (-6.0, -1.2)):
                columns.insert(db.Box(um(x + near), um(low), um(x + far), um(high)))
        under = (self.live_metal5 + self.plate_region).merged().sized(-um(0.5))
        layers["Metal4"] = trimmed(columns & under, "Metal4")

        def cuts(lower, upper, size, step=10.0):
            return crossing_cuts(layers[lower], layers[upper], size, step)

        # each diffusion and poly stripe is kept within 6 um of a contact, as the latch-up rules ask
        contacts = {}
        for layer in ("Activ", "GatPoly"):
            contacts[layer] = cuts(layer, "Metal1", 0.16, 5.0)
            layers[layer] = (layers[layer] & contacts[layer].sized(um(1.0), um(5.9), 2)).merged()
        layers["Metal5"] = self.plate_region
        found = {"Cont": contacts["Activ"] + contacts["GatPoly"], "Via1": cuts("Metal1", "Metal2", 0.19),
                 "Via2": cuts("Metal2", "Metal3", 0.19), "Via3": cuts("Metal3", "Metal4", 0.19),
                 "Via4": cuts("Metal4", "Metal5", 0.19)}
        del layers["Metal5"]
        for layer, region in list(layers.items()) + list(found.items()):
            cell.cell.shapes(cell.layers[layer]).insert(region)
        cell.cell.shapes(cell.layers["pSD"]).insert(layers["Activ"].sized(um(0.03)))
        self.fill_layers = layers

    def band_fill(self):
        """VSS fill in each switch band between its two tie rows, clear of the switches and their
        drops, and tied down onto the rows. The summing-node band is filled only beyond its
        switches, since fill beside their drops moved the early phases' couplings to VCMI apart."""
        cell = self.half
        for side in ("top", "bottom"):
            inner, outer = self.band_ptap[side]
            y1, y2 = sorted((self.Y(side, inner), self.Y(side, outer + 1.0)))
            right = -3.0 if side == "bottom" else min(x for _, x, _, _ in self.drops[side]) - 3.0
            area = db.Region(db.Box(um(self.edge + 1.0), um(y1), um(right), um(y2)))
            rows = db.Region()
            for distance in (inner, outer):
                low, high = sorted((self.Y(side, distance), self.Y(side, distance + 1.0)))
                rows.insert(db.Box(um(self.edge + 1.0), um(low), 0, um(high)))
            ties = db.Region(cell.cell.begin_shapes_rec(cell.layers["Metal1"])) & rows
            vss_fill(cell, area, ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"], {"Metal1": ties.merged()})

    # shield

    def shield(self):
        """TopMetal2 on VSS over every array and the summing-node tracks, slit in the gaps between
        columns (the kit asks for a slit in any metal wider than 30 um, and none over MIM)."""
        cell = self.half
        low, high = snap(self.plate_bottom), self.Y("top", self.band_inner["top"] - 0.5)
        left = snap(self.outer - 1.1)
        cell.box("TopMetal2", left, low, 0.0, high)
        mims = db.Region()
        for found in [cell_box(part) for part in self.cells] + self.spares + self.dummy_boxes:
            mims.insert(db.Box(um(found[0]), um(found[1]), um(found[2]), um(found[3])))
        mims = mims.sized(um(0.3))
        gaps = sorted({snap(part["x"] + sign * PITCH / 2) for part in self.cells if part["x"] < 0 for sign in (-1, 1)})
        gaps = [x for x in gaps if left + 2.5 < x < -2.5]
        slits = db.Region()
        for x in gaps:
            band = db.Box(um(x - 1.4), um(low + 1.0), um(x + 1.4), um(high - 1.0))
            blocked = sorted((piece.bbox().bottom, piece.bbox().top) for piece in (mims & db.Region(band)).each())
            start = band.bottom
            for bottom, top in blocked + [(band.top, band.top)]:
                # in pieces of at most 18 um, since a slit's edge may not exceed 20 um
                count = (bottom - start + um(3.0)) // um(21.0) + 1
                length = (bottom - start - (count - 1) * um(3.0)) // count // 5 * 5
                if length >= um(5.0):
                    for index in range(count):
                        y = start + index * (length + um(3.0))
                        found = db.Box(band.left, y, band.right, y + length)
                        if slits.interacting(db.Region(found.enlarged(um(2.0), 0))).is_empty():
                            slits.insert(found)
                start = max(start, top)
        cell.cell.shapes(self.layout.layer(134, 24)).insert(slits)
        wide = (db.Region(db.Box(um(left), um(low), 0, um(high))) - slits).sized(-um(15.0))
        wide = wide & db.Region(db.Box(um(left + 15.0), um(low + 15.0), -um(15.0), um(high - 15.0)))
        assert wide.is_empty(), f"{self.name}: TopMetal2 wider than 30 um near {wide.bbox()}"

        # ties over the columns: a Metal5 finger from the plate, TopVia1, a TopMetal1 pad, TopVia2
        base = self.body[1] + GAP + RING
        for x in sorted({part["x"] for part in self.cells if part["x"] < -10.0 and part["array"] in ("c1", "c2")})[::2]:
            cell.box("Metal5", x - 0.5, base, x + 0.5, base + 2.9)
            cell.box("TopVia1", x - 0.21, base + 2.2, x + 0.21, base + 2.62)
            cell.box("TopMetal1", x - 1.0, base + 1.6, x + 1.0, base + 4.6)
            cell.box("TopVia2", x - 0.45, base + 3.15, x + 0.45, base + 4.05)

    # the axis: pairs change levels, and the cell is put together

    def crossover(self, layer, y_p, y_n):
        """The P line at y_p on the left meets y_n on the right, and the N line the reverse."""
        cell = self.top
        below, above = VIA_LEVELS[VIA_LEVELS.index(layer) - 1], VIA_LEVELS[VIA_LEVELS.index(layer) + 1]
        for jog, start, end in ((below, y_p, y_n), (above, y_n, y_p)):
            width = WIDTH[jog]
            cell.via(-CROSS, start, *sorted((layer, jog), key=VIA_LEVELS.index))
            cell.via(CROSS, end, *sorted((layer, jog), key=VIA_LEVELS.index))
            cell.hwire(jog, -CROSS, 0.0, start, width)
            cell.vwire(jog, 0.0, min(start, end) - width / 2, max(start, end) + width / 2, width)
            cell.hwire(jog, 0.0, CROSS, end, width)

    def crossovers(self):
        for side in ("top", "bottom"):
            for entry in TRACKS[self.name][side]:
                if isinstance(entry, tuple):
                    self.crossover("Metal3", self.track_y[(side, entry[0])], self.track_y[(side, entry[1])])
        for corridor in CORRIDORS[self.name]:
            for key, layer in (("quiet", "Metal3"), ("driven", "Metal2")):
                p, n = corridor[key]
                if {p, n} <= corridor.get("lines", set()):
                    self.crossover(layer, self.corridor_of(p)[2], self.corridor_of(n)[2])

        # The two levels of a pair change on Metal2 for one net and Metal4 for the other, so
        # each VSS track between pairs walls them off on both layers at the axis.
        for side in ("top", "bottom"):
            for distance in self.vss_levels[side][:len(TRACKS[self.name][side])]:
                y = self.Y(side, distance)
                if distance > self.band_inner[side]:
                    continue
                for layer in ("Metal2", "Metal4"):
                    self.top.hwire(layer, -2.0, 2.0, y, WIDTH[layer])
                self.top.via(0.0, y, "Metal2", "Metal4")

    def strap(self):
        """The record's VDD strap, 10 um wide and 2 um (TM2.b) from the shield, joined to the VDD
        track symmetrically about the axis, so that the joint adds no P or N coupling of its own:
        the edge strap by a line down each side beyond the cell, the branch strap on the axis."""
        if not STRAP:
            return
        cell = self.top
        shield_left, shield_top = snap(self.outer - 1.1), self.Y("top", self.band_inner["top"] - 0.5)
        vdd = self.track_y[("bottom", "VDD")]
        if STRAP == "edge":
            low = shield_top + 2.0
            far = snap(shield_left - 12.0)
            strap = (far, low, -far, low + 10.0)
            joints = [far + 1.0, -far - 1.0]
            for x in joints:
                # the VDD track carried out from its own end to the joint
                end = self.edge + 1.5 if x < 0 else -(self.edge + 1.5)
                cell.box("TopMetal2", x - 1.0, vdd - 1.0, x + 1.0, low)
                cell.hwire("Metal3", min(x, end) - 0.3, max(x, end) + 0.3, vdd, 0.4)
        elif STRAP == "branch":
            high = snap(self.plate_bottom) - 2.0
            strap = (-62.0, high - 10.0, 62.0, high)
            joints = [0.0]
            cell.box("TopMetal2", -1.0, vdd - 1.0, 1.0, high - 10.0)
        else:
            raise ValueError(f"no such strap: {STRAP}")
        cell.box("TopMetal2", *strap)

        # down to the VDD track at each joint
        for x in joints:
            cell.via(x, vdd, "Metal3", "Metal5")
            cell.box("Metal5", x - 0.5, vdd - 0.5, x + 0.5, vdd + 0.5)
            cell.box("TopVia1", x - 0.21, vdd - 0.21, x + 0.21, vdd + 0.21)
            cell.box("TopMetal1", x - 1.0, vdd - 1.0, x + 1.0, vdd + 1.0)
            cell.box("TopVia2", x - 0.45, vdd - 0.45, x + 0.45, vdd + 0.45)
        pins = self.layout.layer(134, 2)
        middle, level = (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2
        cell.cell.shapes(pins).insert(db.Box(um(middle - 1.0), um(level - 1.0), um(middle + 1.0), um(level + 1.0)))
        cell.cell.shapes(pins).insert(db.Text("VDD", db.Trans(um(middle), um(level))))

    def assemble(self):
        top = self.top.cell
        index = self.half.cell.cell_index()
        top.insert(db.CellInstArray(index, db.Trans()))
        top.insert(db.CellInstArray(index, db.Trans(db.Trans.M90, 0, 0)))

        # ports on their tracks, the N side's on the mirror image
        for port in PORTS[self.name].split():
            if port == "VSS":
                continue
            for key in (("top", port), ("bottom", port), ("top", image(port)), ("bottom", image(port))):
                if key in self.track_y:
                    x = self.edge + 1.5 if key[1] == port else -(self.edge + 1.5)
                    self.top.label("Metal3", x, self.track_y[key], port)
                    break
            else:
                raise AssertionError(f"{port} is on no track")
        ptap = self.Y("top", self.band_ptap["top"][0] + 0.5)
        self.top.label("Metal1", self.edge + 2.0, ptap, "VSS")


def network(layout, name):
    drawn = Network(layout, name)
    drawn.arrays()
    drawn.corridors()
    drawn.plate()
    drawn.bands()
    drawn.tracks()
    drawn.fill()
    drawn.band_fill()
    drawn.shield()
    drawn.half.check()
    drawn.crossovers()
    drawn.assemble()
    drawn.strap()
    return drawn


def main():
    os.makedirs(OUT, exist_ok=True)
    for name in COLUMNS:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        drawn = network(layout, name)
        layout.write(os.path.join(OUT, drawn.top.cell.name + ".gds"))


if __name__ == "__main__":
    main()
