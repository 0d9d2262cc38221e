# Usvar core layout: usvar_cmfb and usvar_ota from the SG13_dev PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, region_of, um, vss_fill  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", "build/layout")

# OTA devices as in the schematic: w and l (um), fingers, and how many devices share the size
OTA = {
    "tail": (464, 2, 58, 1),
    "input": (120, 0.5, 12, 2),
    "sink": (64, 2, 8, 4),
    "cascode_n": (80, 1, 8, 2),
    "load": (64, 2, 8, 2),
    "cascode_p": (80, 0.5, 8, 2),
    "booster_tail": (24, 2, 3, 2),
    "booster_pair": (4, 2, 1, 4),
    "booster_mirror": (1, 4, 1, 4),
}
BOOSTER_CAP = 4.5
COMPENSATION = (25.8, 51.6)

# MOS devices

def mos(drawing, kind, x, y, w, l, ng=1, mirror=False):
    """One PCell device with its fingers' strip and gate centres, origin at its lower left.

    A mirrored device is the PCell flipped about its own vertical centre line, which puts its
    strips and gates where the plain one has them.
    """
    pitch = l + 0.38
    if mirror:
        cell = drawing.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        span = ng * pitch + 0.3
        drawing.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90, db.Vector(um(x + span), um(y)))))
    else:
        drawing.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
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
    channel = dict(zip(["P1E", "P2E", "P1L", "P2L", "RB", "VCMO", "OUT"], [10.4 + TRACK * i for i in range(7)]))
    y_pmos = 16.4
    high = {"P1LB": 21.35, "P2LB": 22.15}
    y_ntap = 23.5
    y_refresh = 28.0
    refresh = 18.2
    y_sense = 50.7
    sense = 12.86
    y_top = y_sense + sense
    columns = (1.5 + refresh / 2, 1.5 + refresh * 1.5 + 2.92)
    half_width = columns[1] + refresh / 2 + 1.7

    # The sense cap's bottom plate comes down to the output tracks between the two refresh
    # columns, so that no output line runs under a refresh cap.
    out_x = columns[0] + refresh / 2 + 1.46

    # taps
    cell.pcell("ptap1", -half_width, y_tap, w=f"{2 * half_width:g}u", l="1u")
    cell.pcell("ntap1", -half_width, y_ntap, w=f"{2 * half_width:g}u", l="1u")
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

    # VSS lines on each side of the device row, so that neither early phase's track is the
    # one that faces VCMREF; each tied to the ptap row at both edges, where a Metal2 bar
    # carries VSS on up to the fill
    shields = (low["VCMREF"] + 0.75, channel["P1E"] - 0.65)
    edge = half_width - 0.3
    for y in shields:
        cell.hwire("Metal3", -half_width, half_width, y, BUS)
    for x in (-edge, edge):
        cell.vwire("Metal1", x, y_tap + 0.5, shields[1], 0.3)
        for y in shields:
            cell.via(x, y, "Metal1", "Metal3")
        cell.vwire("Metal2", x, shields[1], y_top - 0.6, 0.4)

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
        cell.box("Metal5", X(1.5 + sense - 1.3), y_sense - 1.8, X(out_x + 0.5), y_sense - 1.0)
        cell.box("Metal5", X(1.5 + sense - 1.3), y_sense - 1.8, X(1.5 + sense + 0.6), y_sense)
        cell.via(X(out_x), y_sense - 1.4, "Metal4", "Metal5")
        cell.vwire("Metal4", X(out_x), low["OUT"] - 0.145, y_sense - 1.4, 0.29)
        cell.via(X(out_x), low["OUT"], "Metal3", "Metal4")
        cell.via(X(out_x), channel["OUT"], "Metal3", "Metal4")
        cell.hwire("Metal3", X(0.5), X(half_width - 1.2), low["OUT"], BUS)
        cell.hwire("Metal3", X(0.5), X(half_width - 1.2), channel["OUT"], BUS)
        cell.label("Metal3", X(half_width - 1.5), low["OUT"], out)

        # VCMO tracks joined at the edge
        cell.via(X(half_width - 0.6), low["VCMO"], "Metal3", "Metal4")
        cell.via(X(half_width - 0.6), channel["VCMO"], "Metal3", "Metal4")
        cell.vwire("Metal4", X(half_width - 0.6), low["VCMO"], channel["VCMO"], 0.29)

        # refresh columns, set B next to the axis and set A outside it
        for centre, charge, share in ((columns[0], ("P2E", "P2L", "P2LB"), ("P1E", "P1L", "P1LB")),
                                      (columns[1], ("P1E", "P1L", "P1LB"), ("P2E", "P2L", "P2LB"))):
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
            # The PCell insets this plate's TopMetal1 by 0.28 um, against 0.13 um at the sense cap's size.
            cell.box("TopMetal1", X(centre + 2.0), y_refresh - 2.9, X(centre + 4.0), y_refresh + 0.5)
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
                w = 2.0 if kind == "nmos" else 4.0
                tracks = low if kind == "nmos" else channel
                gates = channel if kind == "nmos" else high
                device = mos(cell, kind, X(u) if side > 0 else X(u + 0.81), y, w, 0.13)
                near, far = device["strips"] if side > 0 else device["strips"][::-1]
                strip_down(cell, near, y + 0.2, tracks[source])
                strip_down(cell, far, y + 0.2, tracks[drain])
                gate_up(cell, device, gates[gate])

    # Fill above the ntap row. Under the refresh caps only up to Metal1, since the Metal5
    # bottom plates there switch between VCMO and an output and a plate's capacitance to
    # VSS would leak the outputs toward VCMO every period.
    left = db.Region(db.Box(um(-half_width), um(y_ntap + 1.5), um(-1.5), um(y_top - 0.5)))
    refresh_band = db.Region(db.Box(um(-half_width), um(y_ntap + 1.5), 0, um(y_refresh + refresh + 1.5)))
    upper = left - refresh_band
    areas = {"Activ": left, "GatPoly": left, "Metal1": left, "Metal2": upper, "Metal3": upper, "Metal4": upper}
    bar = db.Region(db.Box(um(-edge - 0.2), um(shields[1]), um(-edge + 0.2), um(y_top - 0.6)))
    vss_fill(cell, areas, list(areas), {"Metal2": bar}, mirror=True)
    return cell


# OTA

# The OTA is drawn as two mirror images about x = 0: the left half carries the P side and
# the right half the same drawing with every net exchanged for its partner. A differential
# net therefore has a line of its own in each half and a column on each side, and its two
# columns meet in one strap of Metal3.
PARTNERS = (("INP", "INN"), ("FOLDP", "FOLDN"), ("CASCODEP", "CASCODEN"), ("OUTP", "OUTN"), ("LOADP", "LOADN"),
            ("BOOSTP", "BOOSTN"), ("BOOSTPM", "BOOSTNM"), ("BOOSTPS", "BOOSTNS"))
PARTNER = {net: other for pair in PARTNERS for net, other in (pair, pair[::-1])}


def image(net):
    return PARTNER.get(net, net)


def unit(name, fingers, d, g, s, flip=False):
    w, l, ng, _ = OTA[name]
    return {"w": w / ng * fingers, "l": l, "ng": fingers, "d": d, "g": g, "s": s, "flip": flip, "kind": name}


def dummy(name, net):
    """One finger of the device's own size, every terminal on net, so that LVS drops it."""
    w, l, ng, _ = OTA[name]
    return {"w": w / ng, "l": l, "ng": 1, "d": net, "g": net, "s": net, "flip": False, "kind": None}


def width(part):
    return part["ng"] * (part["l"] + 0.38) + 0.3


def finger(name):
    w, l, ng, _ = OTA[name]
    return w / ng


def mirror_of(part):
    mirrored = {**part, "x": -part["x"] - width(part), "flip": not part["flip"]}
    for terminal in "dgs":
        mirrored[terminal] = image(part[terminal])
    return mirrored


def flanks(left):
    """Parts placed on the left, then their mirror images on the right."""
    return list(left) + [mirror_of(part) for part in reversed(left)]


def centred(left, gap, centre=None):
    """A row on the axis: the left half outer end first, an optional centre part, then the image."""
    count = 2 * len(left) + (centre is not None)
    total = 2 * sum(width(part) for part in left) + (width(centre) if centre else 0) + gap * (count - 1)
    x = -total / 2
    for part in left:
        part["x"] = x
        x += width(part) + gap
    middle = []
    if centre:
        centre["x"] = -width(centre) / 2
        middle = [centre]
    return left + middle + [mirror_of(part) for part in reversed(left)]


def check_mirrored(parts):
    def key(part, x, nets):
        oriented = part["ng"] % 2 == 1 and nets[0] != nets[2]
        return (round(x, 4), part["ng"], part["w"], part["l"], part["flip"] if oriented else None, nets)

    drawn = {key(part, part["x"], (part["d"], part["g"], part["s"])) for part in parts}
    for part in parts:
        nets = tuple(image(part[terminal]) for terminal in "dgs")
        flipped = {**part, "flip": not part["flip"]}
        assert key(flipped, -part["x"] - width(part), nets) in drawn, f"no mirror image of {part}"


def sides_of(net, x):
    if abs(x) < 1e-6:
        assert net not in PARTNER, f"{net} on the axis"
        return (-1, 1)
    return (-1,) if x < 0 else (1,)


class Router:
    """Metal2 lines in each row, tapped by Metal4 columns at fixed x."""

    def __init__(self, drawing, columns):
        self.drawing = drawing
        self.columns = columns
        self.reach = {}
        self.fingers = {}
        for net, xs in columns.items():
            assert sorted(-x for x in xs) == sorted(columns[image(net)]), f"{net} columns are not mirrored"

    def columns_of(self, net, side=0):
        return [x for x in self.columns[net] if side * x >= 0]

    def tap(self, net, y, bottom="Metal2", side=0):
        for x in self.columns_of(net, side):
            self.drawing.via(x, y, bottom, "Metal4")
            self.extend(net, x, y)

    def extend(self, net, x, y):
        low, high = self.reach.get((net, x), (y, y))
        self.reach[(net, x)] = (min(low, y), max(high, y))

    def strap(self, net, y):
        """Metal3 from one column of a differential net to its other one."""
        xs = self.columns[net]
        assert len(xs) == 2 and xs[0] * xs[1] < 0, f"{net} needs one column on each side"
        self.drawing.hwire("Metal3", min(xs) - 0.15, max(xs) + 0.15, y, BUS)
        for x in xs:
            self.drawing.via(x, y, "Metal3", "Metal4")
            self.extend(net, x, y)

    def channel(self, y, nets, half, tap_y):
        """Straps of nets between two shield lines over a plate, tied to the tap row beneath at tap_y.

        The tracks read the same from either end with P and N exchanged, and every strap's
        columns cross the whole channel, so each strap's surroundings are the image of its
        partner's. Without the shields and plate the outer straps see the rows nearby, and
        one strap of a pair sees them more than the other.
        """
        assert list(nets) == [image(net) for net in reversed(nets)], f"{nets} do not read the same reversed"
        cell = self.drawing
        top = y + 0.6 * (len(nets) + 1)
        cell.box("Metal2", -half, y - 0.3, half, top + 0.3)
        for track in (y, top):
            cell.hwire("Metal3", -half, half, track, BUS)
        count = int(half) + 1
        for index in range(count):
            x = -half + 0.5 + index * (2 * half - 1.0) / (count - 1)
            for track in (y, top):
                cell.via(x, track, "Metal2", "Metal3")
            cell.via(x, tap_y, "Metal1", "Metal2")
        for index, net in enumerate(nets):
            self.strap(net, y + 0.6 * (index + 1))
            for x in self.columns[net]:
                self.extend(net, x, y - 0.3)
                self.extend(net, x, top + 0.3)
        return top

    def row(self, y, parts, kind, levels, gate_levels, apart=False):
        """Devices on a common bottom edge, each terminal onto its net's line.

        The levels are those of the left half. The right half takes its partner's level for
        every net, so that a differential net's line in one half is the image of its partner's
        line in the other. A line never crosses the axis unless its net is common to both halves.
        """
        check_mirrored(parts)
        cell = self.drawing
        top = y + max(part["w"] / part["ng"] for part in parts)
        spans = {}

        def level_of(table, net, x):
            return table[image(net)] if x > 0 else table[net]

        def reach(net, level, x):
            for side in sides_of(net, x):
                low, high = spans.get((net, level, side), (x, x))
                spans[(net, level, side)] = (min(low, x), max(high, x))

        for part in parts:
            mirror = part["x"] + width(part) / 2 > 1e-6
            device = mos(cell, kind, part["x"], y, part["w"], part["l"], part["ng"], mirror=mirror)
            if part["kind"]:
                self.fingers[part["kind"]] = self.fingers.get(part["kind"], 0) + part["ng"]
            for index, strip in enumerate(device["strips"]):
                count = part["ng"] - index if part["flip"] else index
                net = part["s"] if count % 2 == 0 else part["d"]
                level = level_of(levels, net, strip)

                # A line above a short device is reached by its outer strips alone, which
                # clear the gate bar.
                if level + 0.145 > device["top"] - y:
                    assert index in (0, part["ng"]), f"{net} line above an inner strip"
                    cell.vwire("Metal1", strip, device["top"] - 0.1, y + level + 0.145, 0.16)
                cell.via(strip, y + level, "Metal1", "Metal2")
                reach(net, level, strip)

            # gate bar above the fingers, Metal1 stub up to the gate line
            gates, length = device["gates"], part["l"]
            own_top = device["top"]
            for x in gates:
                cell.box("GatPoly", x - length / 2, own_top, x + length / 2, own_top + 0.3)
                cell.box("Cont", x - 0.08, own_top + 0.37, x + 0.08, own_top + 0.53)
            cell.box("GatPoly", gates[0] - length / 2 - 0.1, own_top + 0.3, gates[-1] + length / 2 + 0.1, own_top + 0.6)
            cell.box("Metal1", gates[0] - 0.155, own_top + 0.295, gates[-1] + 0.155, own_top + 0.605)
            middle = (gates[0] + gates[-1]) / 2
            line = top + level_of(gate_levels, part["g"], middle)
            cell.vwire("Metal1", middle, own_top + 0.45, line, 0.2)
            cell.via(middle, line, "Metal1", "Metal2")
            reach(part["g"], line - y, middle)

        # The PMOS PCells' P+ implants stop 0.18 um beyond the active, so closely spaced
        # devices get the gap between them filled to keep pSD.b.
        if kind == "pmos":
            ordered = sorted(parts, key=lambda part: part["x"])
            for first, second in zip(ordered, ordered[1:]):
                left_edge, right_edge = first["x"] + width(first), second["x"]
                if right_edge - left_edge < 0.7:
                    height = min(part["w"] / part["ng"] for part in (first, second))
                    cell.box("pSD", left_edge, y - 0.3, right_edge, y + height + 0.3)

        # A common net's two half lines are one line unless the row's halves stand apart.
        lines = {}
        for (net, level, side), (low, high) in spans.items():
            assert self.columns_of(net, side), f"{net} has no column on side {side}"
            xs = [low, high] + self.columns_of(net, side)
            lines[(net, level, side)] = (min(xs), max(xs))
        for (net, level, side), (low, high) in list(lines.items()):
            if net not in PARTNER and side < 0 and not apart:
                del lines[(net, level, 1)]
                lines[(net, level, side)] = (low, -low)
        for (net, level, side), (low, high) in lines.items():
            cell.hwire("Metal2", low - 0.145, high + 0.145, y + level, 0.29)
            self.tap(net, y + level, side=side if high < 0 or low > 0 else 0)
        return top + max(gate_levels.values())

    def finish(self, width=0.29):
        for (net, x), (low, high) in self.reach.items():
            margin = max(0.145, 0.3 - (high - low) / 2)
            self.drawing.vwire("Metal4", x, low - margin, high + margin, width)

    def check_fingers(self):
        """Every finger has its device's own width, so with LVS holding each device's total
        width this fixes each device's finger count too."""
        for name, (w, l, ng, devices) in OTA.items():
            drawn = self.fingers.get(name, 0)
            assert drawn == ng * devices, f"{name}: {drawn} fingers drawn, {ng * devices} in the schematic"


# Metal4 columns, P side first. Only the input pair's own nets run over the quad, near the
# axis. Nets that pass the quad take the corridor between the tail's well and the booster wells.
# Columns at the same x serve nets in different bands.
COLUMNS = {
    "TAIL": [0.0], "INP": [-1.0, 2.0], "INN": [1.0, -2.0], "FOLDP": [-3.0, 4.0], "FOLDN": [3.0, -4.0],
    "VBN": [-5.0, 5.0], "CMC": [-6.0, 6.0], "CASCODEP": [-7.0, 8.0], "CASCODEN": [7.0, -8.0], "VSS": [-10.0, 10.0],
    "LOADP": [-2.0, 3.0], "LOADN": [2.0, -3.0], "VCP": [-5.0, 5.0],
    "OUTP": [-13.5, 14.5], "OUTN": [13.5, -14.5], "BOOSTPM": [-15.5], "BOOSTNM": [15.5],
    "BOOSTP": [-16.5], "BOOSTN": [16.5], "VBP": [-17.5, 17.5], "VDD": [-18.5, 18.5], "VCN": [-19.5, 19.5],
    "BOOSTPS": [-26.56], "BOOSTNS": [26.56],
}


def tap_row(cell, x1, x2, y, kind="ptap1"):
    cell.pcell(kind, x1, y, w=f"{x2 - x1:g}u", l="1u")


def ota(layout):
    """Folded cascode: NMOS sinks and cascodes at the bottom, the input pair, then the PMOS tail and loads."""
    cell = Drawing(layout, "usvar_ota")
    router = Router(cell, COLUMNS)
    ring = 37.0
    ties = []

    # A tall tie row keeps clear of the ring, whose contacts would otherwise join its own in
    # one large array (Cnt.b1). Metal1 bridges the gap.
    def tie(y, height=1.0):
        inset = 1.0 if height <= 1.0 else 1.6
        cell.pcell("ptap1", -ring + inset, y, w=f"{2 * (ring - inset):g}u", l=f"{height:g}u")
        router.tap("VSS", y + height / 2, "Metal1")
        ties.append(y + height / 2)

    # substrate ring, bottom side
    tap_row(cell, -ring, ring, 0)
    router.tap("VSS", 0.5, "Metal1")

    # Folding sinks in units of one finger. Each row is its own mirror image with P and N
    # exchanged, and the second row is the first reversed, so all four sinks share one centroid.
    sink = {"PA": ("FOLDP", "VBN"), "PB": ("FOLDP", "CMC"), "NA": ("FOLDN", "VBN"), "NB": ("FOLDN", "CMC")}
    y = 2.5
    for order in (("PA", "NB", "PB", "NA") * 2, ("NA", "PB", "NB", "PA") * 2):
        left = [dummy("sink", "VSS")] + [unit("sink", 1, *sink[name], "VSS") for name in order]
        levels = {"VSS": 0.6, "FOLDP": 3.0, "FOLDN": 5.4}
        y = router.row(y, centred(left, gap=0.4), "nmos", levels, {"VBN": 1.0, "CMC": 1.6, "VSS": 2.2}) + 1.0

    # straps of the cascode gates and fold nodes on a tall tie row
    tie(y, 4.4)
    router.channel(y + 0.7, ("CASCODEP", "FOLDP", "FOLDN", "CASCODEN"), 9.4, y + 2.2)
    y += 6.4

    # NMOS cascodes in units of two fingers, source on the fold node at both ends
    cascode = {"A": unit("cascode_n", 2, "OUTP", "CASCODEP", "FOLDP"), "B": unit("cascode_n", 2, "OUTN", "CASCODEN", "FOLDN")}
    left = [dummy("cascode_n", "VSS")] + [dict(cascode[name]) for name in "ABBA"]
    levels = {"VSS": 0.6, "FOLDP": 2.6, "FOLDN": 4.6, "OUTP": 6.6, "OUTN": 8.6}
    gate_levels = {"CASCODEP": 1.0, "CASCODEN": 1.6, "VSS": 2.2}
    y = router.row(y, centred(left, gap=1.0), "nmos", levels, gate_levels) + 1.0
    tie(y)
    y_below_mirrors = ties[-1]
    y += 2.0

    # Booster mirrors, each pair between two dummies with their sources facing, both
    # boosters in one row about a shared dummy on the axis
    y_mirror = y
    left = [dummy("booster_mirror", "VSS"), unit("booster_mirror", 1, "BOOSTP", "BOOSTPM", "VSS", flip=True),
            unit("booster_mirror", 1, "BOOSTPM", "BOOSTPM", "VSS")]
    parts = centred(left, gap=0.4, centre=dummy("booster_mirror", "VSS"))
    y = router.row(y, parts, "nmos", {"VSS": 0.5, "BOOSTP": 1.9, "BOOSTPM": 2.5}, {"BOOSTPM": 1.5, "VSS": 2.1}) + 1.0

    # Booster caps beside the mirrors, 31 fF from each booster output to VSS. The top
    # plate reaches the booster column through a TopMetal1 tab and Metal4, and the bottom
    # plate drops to the tie row below.
    inner = 20.7
    y_plate = y_below_mirrors + 0.2
    size = BOOSTER_CAP
    for side, net in ((-1, "BOOSTP"), (1, "BOOSTN")):
        cell.pcell("cmim", side * inner if side > 0 else side * (inner + size), y_plate, w=f"{size}u", l=f"{size}u")
        for offset in (1.0, 2.25, 3.5):
            cell.via(side * (inner + offset), y_below_mirrors, "Metal1", "Metal5")
        tab = y_plate + size / 2
        via_x = side * 19.0
        cell.box("TopMetal1", side * (inner + 0.6), tab - 0.82, via_x - side * 0.82, tab + 0.82)
        cell.top_via(via_x, tab)
        column = COLUMNS[net][0]
        cell.hwire("Metal4", column, via_x, tab, 0.29)
        router.extend(net, column, tab)

    # straps of the input gates on a tall tie row
    y_tie = y
    tie(y, 3.6)
    router.channel(y + 0.6, ("INP", "INN"), 5.0, y + 1.5)
    y_tie_top = y + 3.6

    # VCN across beneath the wells
    y_vcn = y_tie_top + 0.8
    cell.hwire("Metal3", -19.65, 19.65, y_vcn, BUS)
    for x in COLUMNS["VCN"]:
        cell.via(x, y_vcn, "Metal3", "Metal4")
        router.extend("VCN", x, y_vcn)
    cell.label("Metal3", 0, y_vcn, "VCN")
    y = y_vcn + 0.8

    # Input pair in the tail's own well, two rows of six units of two fingers (ABBAAB over
    # BAABBA), drain in the middle of each unit. Both rows draw INP's gate line below
    # INN's in the left half, and the right half is its image.
    well_bottom = y
    cell.pcell("ntap1", -10.5, y + 0.4, w="21u", l="1u")
    router.tap("TAIL", y + 0.9, "Metal1")
    for side in (-1, 1):
        cell.pcell("ntap1", 18.0 if side > 0 else -33.0, y + 0.4, w="15u", l="1u")
        router.tap("VDD", y + 0.9, "Metal1", side=side)
    y += 2.0
    y_pair = y

    # drain and gate of each unit in the left half of each row, outer end first
    quad = (
        (("FOLDN", "INP"), ("FOLDP", "INN"), ("FOLDP", "INN")),
        (("FOLDP", "INN"), ("FOLDN", "INP"), ("FOLDN", "INP")),
    )
    fold_level = 7.0
    for wiring in quad:
        left = [dummy("input", "TAIL")] + [unit("input", 2, drain, gate, "TAIL") for drain, gate in wiring]
        levels = {"TAIL": 1.0, "FOLDN": 4.0, "FOLDP": fold_level}
        y = router.row(y, centred(left, gap=1.0), "pmos", levels, {"INP": 1.0, "TAIL": 1.6, "INN": 2.2}) + 1.2
    cell.pcell("ntap1", -10.5, y, w="21u", l="1u")
    router.tap("TAIL", y + 0.5, "Metal1")
    y += 1.6
    cell.box("NWell", -11.4, well_bottom, 11.4, y)

    # Boosters in wells of their own on VDD, at the first row of the quad. The pair sits
    # between two dummies with the sources facing, and the gate on the fold node shares the
    # quad's fold line. The tail is a row of its own above.
    pair_width = 4 * width(dummy("booster_pair", "VDD")) + 3 * 0.4
    left = [dummy("booster_pair", "VDD"), unit("booster_pair", 1, "BOOSTPM", "VCN", "BOOSTPS", flip=True),
            unit("booster_pair", 1, "BOOSTP", "FOLDP", "BOOSTPS"), dummy("booster_pair", "VDD")]
    x = -inner - pair_width
    for part in left:
        part["x"] = x
        x += width(part) + 0.4
    pair_height = finger("booster_pair")
    gate_levels = {"VCN": 1.0, "VDD": 1.6, "FOLDP": fold_level - pair_height}
    levels = {"VDD": 0.5, "BOOSTPS": 1.3, "BOOSTP": 2.1, "BOOSTPM": 2.9}
    y_tail = router.row(y_pair, flanks(left), "pmos", levels, gate_levels, apart=True) + 1.0
    booster_tail = unit("booster_tail", 3, "BOOSTPS", "VBP", "VDD")
    booster_tail["x"] = -inner - 1.5 - width(booster_tail)
    y_booster = router.row(y_tail, flanks([booster_tail]), "pmos", {"VDD": 0.6, "BOOSTPS": 2.0}, {"VBP": 1.0},
                           apart=True) + 0.6
    for side in (-1, 1):
        cell.pcell("ntap1", 18.0 if side > 0 else -33.0, y_booster, w="15u", l="1u")
        router.tap("VDD", y_booster + 0.5, "Metal1", side=side)
        cell.box("NWell", side * 17.7, well_bottom, side * 33.4, y_booster + 1.6)

    # substrate ties beside the tail's well, and above the input wells
    y_upper = y + 0.6
    for side in (-1, 1):
        cell.pcell("ptap1", side * 12.3 - 0.5, y_tie_top + 0.4, w="1u", l=f"{y_upper - y_tie_top - 0.4:.3f}u")
    # This row joins VSS through the ring alone, since a column to it would cross the quad.
    tap_row(cell, -ring + 1.0, ring - 1.0, y_upper)
    y = y_upper + 1.6

    # PMOS tail in the supply well, three rows of one device each, centred
    supply_bottom = y
    tap_row(cell, -27.5, 27.5, y + 0.4, "ntap1")
    router.tap("VDD", y + 0.9, "Metal1")
    y += 2.0
    for fingers in (20, 18, 20):
        tail = unit("tail", fingers, "TAIL", "VBP", "VDD")
        y = router.row(y, centred([], gap=0, centre=tail), "pmos", {"VDD": 1.0, "TAIL": 5.0}, {"VBP": 1.0}) + 1.0
    y -= 0.4
    tap_row(cell, -27.5, 27.5, y, "ntap1")
    router.tap("VDD", y + 0.5, "Metal1")
    y += 1.6

    # PMOS cascodes and then the loads, each in units of two fingers (ABBA BAAB)
    cascode = {"A": unit("cascode_p", 2, "OUTP", "VCP", "LOADP"), "B": unit("cascode_p", 2, "OUTN", "VCP", "LOADN")}
    left = [dummy("cascode_p", "VDD")] + [dict(cascode[name]) for name in "ABBA"]
    levels = {"VDD": 0.6, "LOADP": 2.6, "LOADN": 4.6, "OUTP": 6.6, "OUTN": 8.6}
    y = router.row(y, centred(left, gap=1.0), "pmos", levels, {"VCP": 1.0, "VDD": 1.6}) + 0.9
    tap_row(cell, -27.5, 27.5, y + 0.4, "ntap1")
    router.tap("VDD", y + 0.9, "Metal1")
    router.channel(y, ("LOADP", "LOADN"), 4.4, y + 0.9)
    y += 3.0
    load = {"A": unit("load", 2, "LOADP", "VBP", "VDD"), "B": unit("load", 2, "LOADN", "VBP", "VDD")}
    left = [dummy("load", "VDD")] + [dict(load[name]) for name in "ABBA"]
    levels = {"VDD": 1.0, "LOADP": 3.5, "LOADN": 6.0}
    y = router.row(y, centred(left, gap=0.4), "pmos", levels, {"VBP": 1.0, "VDD": 1.6}) + 0.6
    tap_row(cell, -27.5, 27.5, y, "ntap1")
    router.tap("VDD", y + 0.5, "Metal1")
    y += 1.6
    cell.box("NWell", -28.0, supply_bottom, 28.0, y)

    # Compensation across the outputs, two mirrored caps. Each output takes the top plate of
    # the cap on its own side, through a via stack beside the axis, and the bottom plate of
    # the other one straight down onto its far column. The output straps run under the caps.
    y_cap = y + 2.0
    cap_width, cap_length = COMPENSATION
    cell.pcell("cmim", -3.0 - cap_width, y_cap, w=f"{cap_width}u", l=f"{cap_length}u")
    cell.pcell("cmim", 3.0, y_cap, w=f"{cap_width}u", l=f"{cap_length}u")
    router.strap("OUTP", y_cap + 10.0)
    router.strap("OUTN", y_cap + 10.8)
    for side, net in ((-1, "OUTP"), (1, "OUTN")):
        near, far = COLUMNS[net]
        top = y_cap + 20.0
        cell.box("TopMetal1", side * 3.3, top - 0.82, side * 0.88, top + 0.82)
        cell.top_via(side * 1.7, top)
        cell.hwire("Metal4", near, side * 1.7, top, 0.29)
        router.extend(net, near, top)
        bottom = y_cap + 14.0
        cell.via(-far, bottom, "Metal4", "Metal5")
        router.extend(image(net), -far, bottom)

    # substrate ring, sides and top, with Metal1 across each joint
    y_ring = y_cap + cap_length + 1.5
    tap_row(cell, -ring, ring, y_ring)
    for side in (-1, 1):
        x = -ring if side < 0 else ring - 1.0
        cell.pcell("ptap1", x, 1.0, w="1u", l=f"{y_ring - 1.0:.3f}u")
    for y_joint in (1.0, y_ring):
        for side in (-1, 1):
            cell.box("Metal1", side * (ring - 0.08), y_joint - 0.3, side * (ring - 0.92), y_joint + 0.3)
    for y_joint in ties + [y_upper + 0.5]:
        for side in (-1, 1):
            cell.box("Metal1", side * (ring - 0.08), y_joint - 0.3, side * (ring - 1.9), y_joint + 0.3)
    for side in (-1, 1):
        cell.box("Metal1", side * 11.82, y_tie_top - 0.3, side * 12.78, y_tie_top + 0.7)
        cell.box("Metal1", side * 11.82, y_upper - 0.3, side * 12.78, y_upper + 0.3)

    router.finish()
    router.check_fingers()

    # ports on the Metal4 columns
    ports = ("INP", "INN", "OUTP", "OUTN", "CMC", "VBP", "VCP", "VBN", "BOOSTP", "CASCODEP", "BOOSTN", "CASCODEN")
    for net, x in [(net, COLUMNS[net][0]) for net in ports] + [("VDD", 18.5), ("VSS", 10.0)]:
        low, high = router.reach[(net, x)]
        cell.label("Metal4", x, (low + high) / 2, net)

    ota_fill(cell, ring, y_ring, (y_cap + 8.0, y_cap + 13.0))
    return cell


def ota_fill(cell, ring, y_ring, straps):
    """VSS fill outboard of everything drawn, slice by slice up the cell, so that it lies beside
    the rows and under the compensation caps but never over a device row or its routing. It is
    tied to the ring through a Metal2 bar on each side. No Metal3 is drawn beside the output
    straps, which are not mirror images of each other."""
    inside = um(ring - 1.1)
    drawn = db.Region()
    for layer in ("Activ", "GatPoly", "Metal2", "Metal3", "Metal4", "NWell"):
        drawn += region_of(cell, layer)
    drawn = (drawn & db.Region(db.Box(-inside, 0, inside, um(y_ring)))).merged()
    slice_height = um(0.5)
    allowed = db.Region()
    for bottom in range(0, um(y_ring), slice_height):
        band = db.Box(-inside, bottom, 0, bottom + slice_height)
        found = drawn & db.Region(band)
        left = band.right if found.is_empty() else found.bbox().left
        if left - band.left > um(3.0):
            allowed.insert(db.Box(band.left, bottom, left - um(1.0), bottom + slice_height))
    allowed = allowed.merged()
    bar_x = -(ring - 0.5)
    bar = db.Region(db.Box(um(bar_x - 0.25), um(1.5), um(bar_x + 0.25), um(y_ring - 0.5)))
    for side in (-1, 1):
        cell.vwire("Metal2", side * bar_x, 1.5, y_ring - 0.5, 0.5)
        y = 2.0
        while y < y_ring - 0.5:
            cell.via(side * bar_x, y, "Metal1", "Metal2")
            y += 5.0
    metals = allowed + db.Region(db.Box(um(-ring), 0, um(-ring + 1.1), um(y_ring)))
    areas = {"Activ": allowed, "GatPoly": allowed, "Metal1": allowed, "Metal2": allowed,
             "Metal3": metals - db.Region(db.Box(um(-ring), um(straps[0]), 0, um(straps[1]))), "Metal4": allowed}
    vss_fill(cell, areas, list(areas), {"Metal2": bar}, mirror=True)


def main():
    os.makedirs(OUT, exist_ok=True)
    for build in (cmfb, ota):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        drawing = build(layout)
        layout.write(os.path.join(OUT, drawing.cell.name + ".gds"))


main()
