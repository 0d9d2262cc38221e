# Usvar core layout: usvar_cmfb and usvar_ota from the SG13_dev PCells
import os

import klayout.db as db

OUT = os.environ.get("LAYOUT_OUT", "build/layout")

# OTA devices as in the schematic: w and l (um), fingers, and the units each is drawn as
OTA = {
    "tail": (220, 2, 22, 2),
    "input": (120, 0.5, 12, 4),
    "sink": (24, 4, 6, 6),
    "cascode_n": (40, 1, 4, 4),
    "load": (48, 2, 6, 6),
    "cascode_p": (40, 1, 4, 4),
    "booster_tail": (12, 2, 2, 1),
    "booster_pair": (4, 2, 1, 1),
    "booster_mirror": (1, 4, 1, 1),
}
BOOSTER_CAP = 7.6
COMPENSATION = 25.8

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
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


# MOS devices

def mos(drawing, kind, x, y, w, l, ng=1):
    """One PCell device with its fingers' strip and gate centres, origin at its lower left."""
    drawing.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    pitch = l + 0.38
    return {
        "strips": [x + 0.15 + i * pitch for i in range(ng + 1)],
        "gates": [x + 0.34 + l / 2 + i * pitch for i in range(ng)],
        "bottom": y, "top": y + w / ng, "l": l,
    }


def gate_up(drawing, device, track):
    """Poly stub and contact above a single-finger gate, then Metal2 up to its Metal3 track."""
    x = device["gates"][0]
    drawing.vwire("GatPoly", x, device["top"], device["top"] + 0.3, device["l"])
    contact = device["top"] + 0.45
    drawing.poly_contact(x, contact)
    drawing.via(x, contact, "Metal1", "Metal2")
    riser(drawing, x, contact, track)


def riser(drawing, x, y, track):
    """Metal2 from a Via1 pad at y to a Via2 on the Metal3 track."""
    drawing.vwire("Metal2", x, min(y, track) - 0.145, max(y, track) + 0.145, 0.2)
    drawing.via(x, track, "Metal2", "Metal3")


def strip_down(drawing, x, y, track):
    drawing.via(x, y, "Metal1", "Metal2")
    riser(drawing, x, y, track)


# CMFB

TRACK = 0.8
BUS = 0.3


def cmfb(layout):
    """Switched-capacitor CMFB, the OUTP half left of the axis and the OUTN half mirrored right of it."""
    cell = Drawing(layout, "usvar_cmfb")

    # rows and tracks, bottom up
    y_tap = 0.0
    low = dict(zip(["RB", "RT", "VCMO", "OUT", "CMC", "VCMREF"], [2.0 + TRACK * i for i in range(6)]))
    y_nmos = 7.0
    channel = dict(zip(["P1E", "P2E", "P1L", "P2L", "RB", "VCMO", "OUT"], [9.4 + TRACK * i for i in range(7)]))
    y_pmos = 15.4
    high = {"P1LB": 18.8, "P2LB": 19.6}
    y_ntap = 20.5
    y_refresh = 25.0
    refresh = 9.08
    y_sense = 39.0
    sense = 25.8
    half_width = 28.2

    # taps
    cell.pcell("ptap1", -half_width, y_tap, w=f"{2 * half_width}u", l="1u")
    cell.pcell("ntap1", -half_width, y_ntap, w=f"{2 * half_width}u", l="1u")
    cell.box("NWell", -half_width - 0.31, y_pmos - 0.6, half_width + 0.31, y_ntap + 1.24)
    cell.label("Metal1", 0, y_tap + 0.5, "VSS")
    cell.label("Metal1", 0, y_ntap + 0.5, "VDD")

    # global buses
    for name in ("VCMO", "CMC", "VCMREF"):
        cell.hwire("Metal3", -half_width, half_width, low[name], BUS)
    cell.hwire("Metal3", -half_width, half_width, channel["VCMO"], BUS)
    for name in ("P1E", "P2E", "P1L", "P2L"):
        cell.hwire("Metal3", -half_width, half_width, channel[name], BUS)
    for name in ("P1LB", "P2LB"):
        cell.hwire("Metal3", -half_width, half_width, high[name], BUS)
    for name, y in [("VCMO", low["VCMO"]), ("CMC", low["CMC"]), ("VCMREF", low["VCMREF"])]:
        cell.label("Metal3", -half_width + 0.3, y, name)
    for name in ("P1E", "P2E", "P1L", "P2L"):
        cell.label("Metal3", -half_width + 0.3, channel[name], name)
    for name in ("P1LB", "P2LB"):
        cell.label("Metal3", -half_width + 0.3, high[name], name)

    # sense caps' top plates joined across the axis, CMC down the axis
    cell.box("TopMetal1", -1.8, y_sense + 0.3, 1.8, y_sense + sense - 0.3)
    cell.box("TopMetal1", -1.8, y_sense - 2.6, 1.8, y_sense + 0.3)
    cell.top_via(0, y_sense - 1.7)
    cell.vwire("Metal4", 0, low["CMC"] - 0.145, y_sense - 1.7, 0.29)
    cell.via(0, low["CMC"], "Metal3", "Metal4")

    for side, out in ((-1, "OUTP"), (1, "OUTN")):
        def X(u):
            return side * u

        # sense cap, bottom plate on the output
        cell.pcell("cmim", X(1.5) if side > 0 else X(1.5 + sense), y_sense, w=f"{sense}u", l=f"{sense}u")
        cell.box("Metal5", X(26.0), y_sense - 1.8, X(27.9), y_sense)
        cell.via(X(26.6), y_sense - 1.2, "Metal4", "Metal5")
        cell.vwire("Metal4", X(26.6), low["OUT"] - 0.145, y_sense - 1.2, 0.29)
        cell.via(X(26.6), low["OUT"], "Metal3", "Metal4")
        cell.via(X(26.6), channel["OUT"], "Metal3", "Metal4")
        cell.hwire("Metal3", X(0.5), X(27.0), low["OUT"], BUS)
        cell.hwire("Metal3", X(0.5), X(27.0), channel["OUT"], BUS)
        cell.label("Metal3", X(27.0 - 0.3), low["OUT"], out)

        # VCMO tracks joined at the edge
        cell.via(X(27.6), low["VCMO"], "Metal3", "Metal4")
        cell.via(X(27.6), channel["VCMO"], "Metal3", "Metal4")
        cell.vwire("Metal4", X(27.6), low["VCMO"], channel["VCMO"], 0.29)

        # refresh columns, set B next to the axis and set A outside it
        for centre, charge, share in ((6.0, ("P2E", "P2L", "P2LB"), ("P1E", "P1L", "P1LB")),
                                      (18.0, ("P1E", "P1L", "P1LB"), ("P2E", "P2L", "P2LB"))):
            early, late, late_bar = charge
            early_share, late_share, late_bar_share = share

            # refresh cap, bottom plate down on Metal5, top plate down on TopMetal1
            left = centre - refresh / 2
            cell.pcell("cmim", X(left) if side > 0 else X(left + refresh), y_refresh,
                       w=f"{refresh}u", l=f"{refresh}u")
            bottom_x = centre - 4.0
            cell.box("Metal5", X(centre - 4.5), y_refresh - 1.8, X(centre - 3.5), y_refresh)
            cell.via(X(bottom_x), y_refresh - 1.4, "Metal4", "Metal5")
            cell.vwire("Metal4", X(bottom_x), low["RB"] - 0.145, y_refresh - 1.4, 0.29)
            cell.via(X(bottom_x), low["RB"], "Metal3", "Metal4")
            cell.via(X(bottom_x), channel["RB"], "Metal3", "Metal4")
            top_x = centre + 3.0
            cell.box("TopMetal1", X(centre + 2.0), y_refresh - 2.9, X(centre + 4.0), y_refresh + 0.13)
            cell.top_via(X(top_x), y_refresh - 2.0)
            cell.vwire("Metal4", X(top_x), low["RT"] - 0.145, y_refresh - 2.0, 0.29)
            cell.via(X(top_x), low["RT"], "Metal3", "Metal4")
            for y in (low["RB"], low["RT"], channel["RB"]):
                cell.hwire("Metal3", X(centre - 5.5), X(centre + 5.5), y, BUS)

            # switches: top plate to VCMREF and CMC, bottom plate to VCMO and the output
            switches = [
                (centre - 4.4, "nmos", "RT", early, "VCMREF"),
                (centre - 2.0, "nmos", "RT", early_share, "CMC"),
                (centre + 0.4, "nmos", "RB", late, "VCMO"),
                (centre + 2.8, "nmos", "RB", late_share, "OUT"),
                (centre + 0.4, "pmos", "RB", late_bar, "VCMO"),
                (centre + 2.8, "pmos", "RB", late_bar_share, "OUT"),
            ]
            for u, kind, drain, gate, source in switches:
                y = y_nmos if kind == "nmos" else y_pmos
                w = 1.0 if kind == "nmos" else 2.0
                tracks = low if kind == "nmos" else channel
                gates = channel if kind == "nmos" else high
                device = mos(cell, kind, X(u) if side > 0 else X(u + 0.81), y, w, 0.13)
                near, far = device["strips"] if side > 0 else device["strips"][::-1]
                strip_down(cell, near, y + 0.2, tracks[source])
                strip_down(cell, far, y + 0.2, tracks[drain])
                gate_up(cell, device, gates[gate])

    return cell


# OTA

def unit(name, d, g, s, dummy=False):
    w, l, fingers, units = OTA[name]
    if dummy:
        return {"w": w / fingers, "l": l, "ng": 1, "d": d, "g": g, "s": s}
    return {"w": w / units, "l": l, "ng": fingers // units, "d": d, "g": g, "s": s}


def finger(name):
    w, l, fingers, units = OTA[name]
    return w / fingers


def width(part):
    return part["ng"] * (part["l"] + 0.38) + 0.3


def centred(parts, gap=1.0):
    """Origins of parts placed left to right about the axis, the right half flipped."""
    total = sum(width(part) for part in parts) + gap * (len(parts) - 1)
    x = -total / 2
    for part in parts:
        part["x"] = x
        part.setdefault("flip", x + width(part) / 2 > 0)
        x += width(part) + gap
    return parts


def mirrored(parts, start):
    """Parts placed outward from start on the left, and their mirror images on the right."""
    left, right = [], []
    x = -start
    for part in parts:
        x -= width(part)
        left.append({**part, "x": x, "flip": False})
        right.append({**part, "x": -x - width(part), "flip": True})
        x -= 1.0
    return left, right


SIDES = {"BOOSTP": "BOOSTN", "BOOSTPM": "BOOSTNM", "BOOSTPS": "BOOSTNS", "FOLDP": "FOLDN", "CASCODEP": "CASCODEN"}


def opposite(parts):
    for part in parts:
        for terminal in "dgs":
            part[terminal] = SIDES.get(part[terminal], part[terminal])


class Router:
    """Metal2 lines in each row, tapped by Metal4 columns at fixed x."""

    def __init__(self, drawing, columns):
        self.drawing = drawing
        self.columns = columns
        self.reach = {}

    def columns_of(self, net, side=0):
        return [x for x in self.columns[net] if side * x >= 0]

    def tap(self, net, y, bottom="Metal2", side=0):
        for x in self.columns_of(net, side):
            self.drawing.via(x, y, bottom, "Metal4")
            self.extend(net, x, y)

    def extend(self, net, x, y):
        low, high = self.reach.get((net, x), (y, y))
        self.reach[(net, x)] = (min(low, y), max(high, y))

    def row(self, y, parts, kind, levels, gate_levels, pairs=(), side=0):
        """Devices on a common bottom edge, each terminal onto its net's line.

        The lines of each pair of nets in pairs are drawn over the same span about the axis,
        so that both nets cross the same strips. With side set, lines reach only the
        columns on that side of the axis.
        """
        cell = self.drawing
        top = y + max(part["w"] / part["ng"] for part in parts)
        spans = {}

        def reach(key, x):
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))

        for part in parts:
            device = mos(cell, kind, part["x"], y, part["w"], part["l"], part["ng"])
            for index, strip in enumerate(device["strips"]):
                count = part["ng"] - index if part["flip"] else index
                net = part["s"] if count % 2 == 0 else part["d"]
                level = levels[net]

                # A line above a short device is reached by its outer strips alone, which
                # clear the gate bar.
                if level + 0.145 > device["top"] - y:
                    assert index in (0, part["ng"]), f"{net} line above an inner strip"
                    cell.vwire("Metal1", strip, device["top"] - 0.1, y + level + 0.145, 0.16)
                cell.via(strip, y + level, "Metal1", "Metal2")
                reach((net, level), strip)

            # gate bar above the fingers, Metal1 stub up to the gate line
            gates, length = device["gates"], part["l"]
            own_top = device["top"]
            for x in gates:
                cell.box("GatPoly", x - length / 2, own_top, x + length / 2, own_top + 0.3)
                cell.box("Cont", x - 0.08, own_top + 0.37, x + 0.08, own_top + 0.53)
            cell.box("GatPoly", gates[0] - length / 2 - 0.1, own_top + 0.3, gates[-1] + length / 2 + 0.1, own_top + 0.6)
            cell.box("Metal1", gates[0] - 0.155, own_top + 0.295, gates[-1] + 0.155, own_top + 0.605)
            middle = (gates[0] + gates[-1]) / 2
            line = top + gate_levels[part["g"]]
            cell.vwire("Metal1", middle, own_top + 0.45, line, 0.2)
            cell.via(middle, line, "Metal1", "Metal2")
            reach((part["g"], line - y), middle)

        extents = {}
        for (net, level), (low, high) in spans.items():
            xs = [low, high] + self.columns_of(net, side)
            extents[(net, level)] = (min(xs), max(xs))
        for pair in pairs:
            keys = [key for key in extents if key[0] in pair]
            assert len(keys) == 2, f"{pair} needs one line each in this row"
            half = max(abs(x) for key in keys for x in extents[key])
            for key in keys:
                extents[key] = (-half, half)
        for (net, level), (low, high) in extents.items():
            cell.hwire("Metal2", low - 0.145, high + 0.145, y + level, 0.29)
            self.tap(net, y + level, side=side)
        return top + max(gate_levels[part["g"]] for part in parts)

    def finish(self, width=0.29):
        for (net, x), (low, high) in self.reach.items():
            margin = max(0.145, 0.3 - (high - low) / 2)
            self.drawing.vwire("Metal4", x, low - margin, high + margin, width)


# Metal4 columns. Only the input pair's own nets run over the quad, in the middle. Nets
# that pass the quad take the corridor between the tail's well and the booster wells.
COLUMNS = {
    "TAIL": [0.0], "INP": [-1.0], "INN": [1.0], "FOLDP": [-2.0], "FOLDN": [2.0],
    "VBN": [-3.0], "CMC": [3.0], "VCP": [-5.5, 5.5], "LOADP": [-7.5], "LOADN": [7.5], "VSS": [-8.5, 8.5],
    "CASCODEP": [-11.0], "CASCODEN": [11.0], "OUTP": [-12.0], "OUTN": [12.0],
    "BOOSTPM": [-13.0], "BOOSTNM": [13.0], "BOOSTP": [-14.0], "BOOSTN": [14.0],
    "VBP": [-15.0, 15.0], "VDD": [-16.0, 16.0], "VCN": [-17.0, 17.0], "BOOSTPS": [], "BOOSTNS": [],
}

# Each matched band is two rows, the second with the P and N devices swapped and the
# P and N lines on each other's levels.
PAIRS = (("FOLDP", "FOLDN"), ("OUTP", "OUTN"), ("CASCODEP", "CASCODEN"), ("LOADP", "LOADN"), ("INP", "INN"))


def swapped(levels):
    flip = {name: partner for pair in PAIRS for name, partner in (pair, pair[::-1])}
    return {flip.get(net, net): level for net, level in levels.items()}


def band(router, y, name, order, terminals, kind, levels, gate_levels, gap=1.0, beside=()):
    """Two rows of unit devices with dummies, the second row's P and N swapped; beside joins the first."""
    dummy_nets = ("VSS",) * 3 if kind == "nmos" else ("VDD",) * 3
    for row in range(2):
        names = order if row == 0 else tuple({"A": "B", "B": "A"}[key] for key in order)
        row_levels = levels if row == 0 else swapped(levels)
        row_gates = gate_levels if row == 0 else swapped(gate_levels)
        dummy = unit(name, *dummy_nets, dummy=True)
        parts = centred([dummy] + [unit(name, *terminals[key]) for key in names] + [dict(dummy)])
        pairs = [pair for pair in PAIRS if pair[0] in row_levels or pair[0] in row_gates]
        y = router.row(y, parts + (list(beside) if row == 0 else []), kind, row_levels, row_gates, pairs) + gap
    return y


def tap_row(cell, x1, x2, y, kind="ptap1"):
    cell.pcell(kind, x1, y, w=f"{x2 - x1:g}u", l="1u")


def ota(layout):
    """Folded cascode: NMOS sinks and cascodes at the bottom, the input pair, then the PMOS tail and loads."""
    cell = Drawing(layout, "usvar_ota")
    router = Router(cell, COLUMNS)
    ring = 37.0

    # substrate ring, bottom side
    tap_row(cell, -ring, ring, 0)
    router.tap("VSS", 0.5, "Metal1")

    # Folding sinks in units of one finger, the second row the mirror image of the first,
    # so that all four sinks share one centroid. The fold lines swap levels between the rows.
    sink = {"PA": ("FOLDP", "VBN"), "PB": ("FOLDP", "CMC"), "NA": ("FOLDN", "VBN"), "NB": ("FOLDN", "CMC")}
    order = ("PA", "NB", "PB", "NA") * 3
    gate_levels = {"VBN": 1.0, "CMC": 1.6, "VSS": 2.2}
    y = 2.5
    for names, near, far in ((order, "FOLDP", "FOLDN"), (order[::-1], "FOLDN", "FOLDP")):
        dummy = unit("sink", "VSS", "VSS", "VSS", dummy=True)
        parts = [dummy] + [unit("sink", *sink[name], "VSS") for name in names] + [dict(dummy)]
        levels = {"VSS": 0.5, near: 1.7, far: 2.9}
        y = router.row(y, centred(parts, gap=0.4), "nmos", levels, gate_levels, [("FOLDP", "FOLDN")]) + 1.0

    # substrate tie between the sinks and the cascodes
    y_sinks = y
    tap_row(cell, -ring + 1.0, ring - 1.0, y_sinks)
    router.tap("VSS", y_sinks + 0.5, "Metal1")
    y += 2.0

    # NMOS cascodes ABBA over BAAB, booster mirrors outside the first row
    y_cascode = y
    left, right = mirrored([unit("booster_mirror", "BOOSTP", "BOOSTPM", "VSS"),
                            unit("booster_mirror", "BOOSTPM", "BOOSTPM", "VSS")], 15.0)
    opposite(right)
    cascode = {"A": ("OUTP", "CASCODEP", "FOLDP"), "B": ("OUTN", "CASCODEN", "FOLDN")}
    levels = {"VSS": 0.4, "BOOSTPM": 1.6, "BOOSTNM": 1.6, "BOOSTP": 2.8, "BOOSTN": 2.8,
              "OUTP": 4.0, "OUTN": 5.5, "FOLDP": 7.0, "FOLDN": 8.5}
    gate_levels = {"VSS": 1.0, "CASCODEP": 1.6, "CASCODEN": 2.2, "BOOSTPM": 2.8, "BOOSTNM": 2.8}
    y = band(router, y, "cascode_n", "ABBA", cascode, "nmos", levels, gate_levels, beside=left + right)

    # Booster caps outside the mirrors, 88 fF from each booster output to VSS. The top plate
    # reaches the booster column through a TopMetal1 tab and Metal4 at the cap's inner edge,
    # and the bottom plate drops to the first row's VSS line.
    inner = 27.6
    y_plate = y_cascode + 1.0
    for side, net in ((-1, "BOOSTP"), (1, "BOOSTN")):
        cell.pcell("cmim", side * inner if side > 0 else side * (inner + BOOSTER_CAP), y_plate,
                   w=f"{BOOSTER_CAP}u", l=f"{BOOSTER_CAP}u")
        via_x = side * 25.6
        cell.hwire("Metal2", side * 24.0, via_x + side * 0.145, y_cascode + 0.4, 0.29)
        cell.via(via_x, y_cascode + 0.4, "Metal2", "Metal5")
        cell.box("Metal5", via_x, y_cascode + 0.1, side * (inner - 0.4), y_plate)
        y_top = y_plate + 5.0
        cell.box("TopMetal1", side * (inner + 0.3), y_top - 0.82, via_x - side * 0.82, y_top + 0.82)
        cell.top_via(via_x, y_top)
        column = COLUMNS[net][0]
        cell.hwire("Metal4", column, via_x, y_top, 0.29)
        router.extend(net, column, y_top)

    # substrate tie between the cascodes and the wells, VCN across beneath the wells
    y_tie = y
    tap_row(cell, -ring + 1.0, ring - 1.0, y_tie)
    router.tap("VSS", y_tie + 0.5, "Metal1")
    y_vcn = y_tie + 1.6
    cell.hwire("Metal3", -17.145, 17.145, y_vcn, BUS)
    for x in COLUMNS["VCN"]:
        cell.via(x, y_vcn, "Metal3", "Metal4")
        router.extend("VCN", x, y_vcn)
    cell.label("Metal3", 0, y_vcn, "VCN")
    y = y_tie + 2.2

    # Input pair, common centroid ABBA over BAAB, in the tail's own well. The boosters' pairs
    # and tails sit beside it in wells of their own on VDD, beyond the corridor.
    well_bottom = y
    cell.pcell("ntap1", -10.5, y + 0.4, w="21u", l="1u")
    router.tap("TAIL", y + 0.9, "Metal1")
    booster_inner = 18.0
    for side in (-1, 1):
        cell.pcell("ntap1", 15.8 if side > 0 else -30.8, y + 0.4, w="15u", l="1u")
        router.tap("VDD", y + 0.9, "Metal1", side=side)
    y += 2.0
    y_pair = y

    # drain and gate of each quad unit
    quad = (
        (("FOLDN", "INP"), ("FOLDP", "INN"), ("FOLDP", "INN"), ("FOLDN", "INP")),
        (("FOLDP", "INN"), ("FOLDN", "INP"), ("FOLDN", "INP"), ("FOLDP", "INN")),
    )

    # The input gate lines swap between the two rows with the tail's line between them, so
    # that the tail couples to both inputs alike. The boosters' fold lines pass above the
    # first row's gate lines.
    gate_rows = ({"INP": 1.0, "TAIL": 1.6, "INN": 2.2}, {"INN": 1.0, "TAIL": 1.6, "INP": 2.2})
    fold_line = 3.4
    for index, wiring in enumerate(quad):
        dummy = unit("input", "TAIL", "TAIL", "TAIL", dummy=True)
        parts = centred([dummy] + [unit("input", drain, gate, "TAIL") for drain, gate in wiring] + [dict(dummy)])
        lower, upper = ("FOLDN", "FOLDP") if index == 0 else ("FOLDP", "FOLDN")
        levels = {"TAIL": 1.0, lower: 4.0, upper: 7.0}
        top = router.row(y, parts, "pmos", levels, gate_rows[index], PAIRS[:1] + PAIRS[-1:])
        if index == 0:
            y_fold = y + finger("input") + fold_line
            top = y_fold
        y = top + 1.0
    cell.pcell("ntap1", -10.5, y, w="21u", l="1u")
    router.tap("TAIL", y + 0.5, "Metal1")
    y += 1.6
    cell.box("NWell", -11.0, well_bottom, 11.0, y)

    # boosters, one mirrored row on each side at the first row of the quad
    booster_top = y_pair + finger("booster_tail")
    for side in (-1, 1):
        left, right = mirrored([unit("booster_pair", "BOOSTP", "FOLDP", "BOOSTPS"),
                                unit("booster_pair", "BOOSTPM", "VCN", "BOOSTPS"),
                                unit("booster_tail", "BOOSTPS", "VBP", "VDD")], booster_inner)
        parts = left
        if side > 0:
            opposite(right)
            parts = right
        levels = {"BOOSTPS": 0.4, "BOOSTNS": 0.4, "BOOSTP": 1.6, "BOOSTN": 1.6,
                  "BOOSTPM": 2.8, "BOOSTNM": 2.8, "VDD": 3.4}
        fold = "FOLDP" if side < 0 else "FOLDN"
        router.row(y_pair, parts, "pmos", levels, {"VCN": 1.0, "VBP": 1.6, fold: y_fold - booster_top}, side=side)
        outer = max(abs(part["x"]) + width(part) * (part["x"] > 0) for part in parts)
        cell.box("NWell", side * 15.5, well_bottom, side * (outer + 0.6), booster_top + 0.6)

    # substrate ties beside the tail's well, and between the input wells and the supply well
    y_upper = y + 0.6
    for side in (-1, 1):
        x = side * 11.9
        cell.pcell("ptap1", x - 0.5, y_tie + 1.0, w="1u", l=f"{y_upper - y_tie - 1.0:.3f}u")
    # This row joins VSS through the ring alone, since a column to it would cross the quad.
    tap_row(cell, -ring + 1.0, ring - 1.0, y_upper)
    y = y_upper + 1.6

    # PMOS tail in the supply well
    supply_bottom = y
    tap_row(cell, -27.5, 27.5, y + 0.4, "ntap1")
    router.tap("VDD", y + 0.9, "Metal1")
    y += 2.0
    parts = centred([unit("tail", "TAIL", "VBP", "VDD") for _ in range(2)], gap=2.0)
    y = router.row(y, parts, "pmos", {"VDD": 1.0, "TAIL": 5.0}, {"VBP": 1.0}) + 0.6
    tap_row(cell, -27.5, 27.5, y, "ntap1")
    router.tap("VDD", y + 0.5, "Metal1")
    y += 1.6

    # PMOS cascodes ABBA over BAAB, then the loads over two rows of six
    cascode = {"A": ("OUTP", "VCP", "LOADP"), "B": ("OUTN", "VCP", "LOADN")}
    levels = {"LOADP": 1.0, "LOADN": 3.0, "OUTP": 5.0, "OUTN": 7.0, "VDD": 9.0}
    y = band(router, y, "cascode_p", "ABBA", cascode, "pmos", levels, {"VCP": 1.0, "VDD": 1.6}) - 0.4
    tap_row(cell, -27.5, 27.5, y, "ntap1")
    router.tap("VDD", y + 0.5, "Metal1")
    y += 1.6
    load = {"A": ("LOADP", "VBP", "VDD"), "B": ("LOADN", "VBP", "VDD")}
    levels = {"VDD": 0.8, "LOADP": 3.2, "LOADN": 5.6}
    y = band(router, y, "load", "ABBAAB", load, "pmos", levels, {"VBP": 1.0, "VDD": 1.6}) - 0.4
    tap_row(cell, -27.5, 27.5, y, "ntap1")
    router.tap("VDD", y + 0.5, "Metal1")
    y += 1.6
    cell.box("NWell", -28.0, supply_bottom, 28.0, y)

    # Compensation across the outputs, two mirrored caps. Each output takes one top plate
    # on TopMetal1 near the axis and one bottom plate on Metal5 at the caps' inner edges.
    # Both output columns run to the same height.
    y_cap = y + 2.0
    size = COMPENSATION
    cell.pcell("cmim", -3.0 - size, y_cap, w=f"{size}u", l=f"{size}u")
    cell.pcell("cmim", 3.0, y_cap, w=f"{size}u", l=f"{size}u")
    for side, net, top_at, bottom_at in ((-1, "OUTP", 22.0, 16.0), (1, "OUTN", 4.0, 10.0)):
        column = COLUMNS[net][0]
        cell.box("TopMetal1", side * 3.3, y_cap + top_at - 0.82, side * 0.18, y_cap + top_at + 0.82)
        cell.top_via(side * 1.0, y_cap + top_at)
        cell.hwire("Metal4", column, side * 1.0, y_cap + top_at, 0.29)
        cell.via(-side * 2.7, y_cap + bottom_at, "Metal4", "Metal5")
        cell.hwire("Metal4", column, -side * 2.7, y_cap + bottom_at, 0.29)
        router.extend(net, column, y_cap + 22.0)

    # substrate ring, sides and top, with Metal1 across each joint
    y_ring = y_cap + size + 1.5
    tap_row(cell, -ring, ring, y_ring)
    for side in (-1, 1):
        x = -ring if side < 0 else ring - 1.0
        cell.pcell("ptap1", x, 1.0, w="1u", l=f"{y_ring - 1.0:.3f}u")
    for y_joint in (1.0, y_ring):
        for side in (-1, 1):
            cell.box("Metal1", side * (ring - 0.08), y_joint - 0.3, side * (ring - 0.92), y_joint + 0.3)
    for y_joint in (y_sinks + 0.5, y_tie + 0.5, y_upper + 0.5):
        for side in (-1, 1):
            cell.box("Metal1", side * (ring - 0.08), y_joint - 0.3, side * (ring - 1.3), y_joint + 0.3)
    for y_joint in (y_tie + 1.0, y_upper):
        for side in (-1, 1):
            cell.box("Metal1", side * 11.42, y_joint - 0.3, side * 12.38, y_joint + 0.3)

    router.finish()

    # ports on the Metal4 columns
    ports = ("INP", "INN", "OUTP", "OUTN", "CMC", "VBP", "VCP", "VBN", "BOOSTP", "CASCODEP", "BOOSTN", "CASCODEN")
    for net, x in [(net, COLUMNS[net][0]) for net in ports] + [("VDD", 16.0), ("VSS", 8.5)]:
        low, high = router.reach[(net, x)]
        cell.label("Metal4", x, (low + high) / 2, net)
    return cell


def main():
    os.makedirs(OUT, exist_ok=True)
    for build in (cmfb, ota):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        drawing = build(layout)
        layout.write(os.path.join(OUT, drawing.cell.name + ".gds"))


main()
