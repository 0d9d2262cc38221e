# Usvar macro: the drawn cells placed and wired as usvar_biquad
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, LEVELS, Wiring, labelled_ports, open_summing_shapes, um, vss_fill  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", "build/layout")
# the floorplan alone, every cell placed and nothing drawn between them, for its record
FLOORPLAN = os.environ.get("MACRO_FLOORPLAN", "") == "1"
CELLS = ("usvar_network1", "usvar_network2", "usvar_ota", "usvar_cmfb", "usvar_driver", "usvar_bias")

# Floorplan (um). Network 2 sits at the bottom and network 1, mirrored, at the top, with the
# band of OTAs, CMFBs, drivers and the bias between them: row B (integrator 2) under row A
# (integrator 1), each a mirror image of the other about the band's centre line.
RING = 10.0          # VSS ring on TopMetal2 over the VDD ring on TopMetal1, with the pins' crossings
VSS_RING, VDD_RING = (0.0, 3.5), (4.5, 9.5)     # each ring's inner and outer distance from the edge
VSS_LINE, VDD_LINE = sum(VSS_RING) / 2, sum(VDD_RING) / 2
NOTCH = (600.0, 612.0)  # the gap in the VSS ring's east side where the VDD pin reaches the edge
LEFT = 20.0          # channel west of the networks
RIGHT = 9.5          # channel east of the networks
BOTTOM = 12.0
TOP = 12.0
LOW = 5.4            # between a network and its row
GAP_ROWS = 4.0
GAP_BIAS = 16.0      # between each OTA's input end and the bias
# heights of each output pair's run west from its OTA, from the band's centre line (um)
OUTPUT_LEVELS = (78.9, 77.9)
# columns of the left channel (um), each reference between two VSS columns
COLUMNS = {"VCMO": 12.0, "P1L": 14.0, "P1LB": 15.0, "P2L": 16.0, "P2LB": 17.0, "P1E": 18.0, "P2E": 19.0, "VCMI": 21.0,
           "OUTN": 23.0, "OUTP": 24.0, "LPN": 26.0, "LPP": 27.0}


class Macro:
    def __init__(self, layout):
        self.layout = layout
        self.pins = {name: layout.layer(LAYERS[name][0], 2) for name in LEVELS}
        self.cells = {}
        self.port_cache = {}
        self.guards = []
        self.ports_drawn = {}
        self.shielded = []
        for name in CELLS:
            options = db.LoadLayoutOptions()
            options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
            layout.read(os.path.join(OUT, name + ".gds"), options)
            self.cells[name] = layout.cell(name)
        # the top cell as the cells' scripts and their fill routine draw
        self.drawing = Wiring(layout, "usvar_biquad")
        self.top, self.layers = self.drawing.cell, self.drawing.layers
        self.box, self.wire, self.stack, self.path, self.cut = (getattr(self.drawing, name) for name in ("box", "wire", "stack", "path", "cut"))

    def label(self, layer, x, y, net):
        self.drawing.label(layer, x, y, net, size=0.2)

    def place(self, name, cell, trans):
        self.top.insert(db.CellInstArray(self.cells[cell].cell_index(), trans))
        self.instances[name] = (cell, trans)

    def point(self, name, x, y):
        """A point of an instance's own frame in the macro's frame."""
        cell, trans = self.instances[name]
        found = trans * db.Point(um(x), um(y))
        return found.x / 1000, found.y / 1000

    def bbox(self, name):
        cell, trans = self.instances[name]
        found = self.cells[cell].bbox().transformed(trans)
        return found.left / 1000, found.bottom / 1000, found.right / 1000, found.top / 1000

    def ports(self, cell):
        if cell not in self.port_cache:
            self.port_cache[cell] = labelled_ports(self.layout, self.cells[cell])
        return self.port_cache[cell]

    def pin(self, instance, net, layer=None):
        """The box (um) of an instance's port in the macro's frame."""
        cell, trans = self.instances[instance]
        boxes = [box for name, metal, box, _ in self.ports(cell) if name == net and (layer is None or metal == layer)]
        if len(boxes) != 1:
            raise AssertionError(f"{instance} has {len(boxes)} shapes for {net}")
        box = boxes[0].transformed(trans)
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    # floorplan

    def floorplan(self):
        self.instances = {}
        boxes = {name: self.cells[name].dbbox() for name in CELLS}
        n1, n2, ota, cmfb, driver, bias = (boxes[name] for name in CELLS)

        x_networks = RING + LEFT
        self.width = x_networks + max(n1.width(), n2.width()) + RIGHT + RING
        y = RING + BOTTOM
        n2_origin = (x_networks - n2.left, y - n2.bottom)
        self.place("xnetwork2", "usvar_network2", db.Trans(um(n2_origin[0]), um(n2_origin[1])))
        y = n2_origin[1] + n2.top + LOW
        self.y_b = y + ota.width() / 2
        self.y_centre = self.y_b + ota.width() / 2 + GAP_ROWS / 2
        self.y_a = self.y_centre + GAP_ROWS / 2 + ota.width() / 2
        y = self.y_a + ota.width() / 2 + LOW
        # network 1 mirrored about the x axis, its summing-node edge facing its row
        n1_origin = (x_networks - n1.left, y + n1.top)
        self.place("xnetwork1", "usvar_network1", db.Trans(db.Trans.M0, um(n1_origin[0]), um(n1_origin[1])))
        self.height = n1_origin[1] - n1.bottom + TOP + RING

        # the band: driver, CMFB, OTA and bias from west to east, row A a mirror of row B
        right = x_networks + n1.width()
        bias_west = right - 1.5 - bias.height()
        ota_east = bias_west - GAP_BIAS
        # bias turned so that its top edge faces the OTAs, its first set toward row A
        self.place("xbias", "usvar_bias", db.Trans(db.Trans.M135, um(bias_west + bias.top), um(self.y_centre)))
        self.place("xota1", "usvar_ota", db.Trans(db.Trans.R90, um(ota_east), um(self.y_a)))
        self.place("xota2", "usvar_ota", db.Trans(db.Trans.M135, um(ota_east), um(self.y_b)))
        x_driver = x_networks + 1.5 - driver.left
        x_cmfb = x_driver + driver.right + 6.0 - cmfb.left
        a_top, b_bottom = self.y_a + ota.width() / 2, self.y_b - ota.width() / 2
        self.place("xcmfb1", "usvar_cmfb", db.Trans(db.Trans.M0, um(x_cmfb), um(a_top)))
        self.place("xcmfb2", "usvar_cmfb", db.Trans(um(x_cmfb), um(b_bottom)))
        self.place("xdriver1", "usvar_driver", db.Trans(db.Trans.M0, um(x_driver), um(a_top + driver.bottom)))
        self.place("xdriver2", "usvar_driver", db.Trans(um(x_driver), um(b_bottom - driver.bottom)))

    # routes

    def mid(self, instance, net, layer=None):
        left, bottom, right, top = self.pin(instance, net, layer)
        return (left + right) / 2, (bottom + top) / 2

    def Y(self, row, distance):
        """A height measured from the band's centre line toward the given row."""
        return self.y_centre + (distance if row == "A" else -distance)

    def summing_nodes(self, row):
        """Each summing node from its network's east edge, down the gap beside the bias to its input."""
        network, ota, index = ("xnetwork1", "xota1", "1") if row == "A" else ("xnetwork2", "xota2", "2")
        edge = self.bbox(network)[2]
        # the east edge carries each summing-node track's mirror image
        tracks = sorted((self.mid(network, "X" + index + name)[1], name) for name in "PN")
        near, far = (tracks[0], tracks[1]) if row == "A" else (tracks[1], tracks[0])
        # on the east edge the P and N tracks trade places
        east = {near[1]: far[0], far[1]: near[0]}
        inputs = {"P": self.mid(ota, "INN")[1], "N": self.mid(ota, "INP")[1]}
        x_channel = {"P": 516.5, "N": 517.5}
        x_gap = {"P": 444.5, "N": 445.5}
        low = {"P": 79.24, "N": 78.24}
        x_input = 385.0
        # The N track leaves the edge 1 um further out and reaches an input 2 um further in, so
        # the P route gets the 3 um of Metal4 it lacks as a stub past its bend in the channel.
        stub = abs(east["N"] - east["P"]) + abs(inputs["N"] - inputs["P"])
        for name in "PN":
            net = "X" + index + name
            y_track, y_low = east[name], self.Y(row, low[name])
            points = [(edge - 0.4, y_track), (x_channel[name], y_track), (x_channel[name], y_low),
                      (x_gap[name], y_low), (x_gap[name], inputs[name]), (x_input, inputs[name])]
            self.path(net, points, ["Metal3", "Metal4", "Metal3", "Metal4", "Metal5"])
            self.stack(x_input, inputs[name], "Metal4", "Metal5")
            self.shielded.append(points)
            if name == "P":
                self.shielded.append([(x_channel[name], y_low), (x_channel[name], self.Y(row, low[name] - stub))])
                self.wire("Metal4", *self.shielded[-1][0], *self.shielded[-1][1])
            self.label("Metal4", x_gap[name], self.Y(row, 60.0), net)
        # the OTA's VSS stack at 436 um lands on the shield, its only metal path to the ring
        self.shielded.append([(436.0, self.mid(ota, "VSS")[1]), (x_gap["P"], self.mid(ota, "VSS")[1])])

    def bias_lines(self, row):
        """The bias's set of lines for one OTA, from the bias's edge under the OTA's outer strip."""
        ota, index = ("xota1", "1") if row == "A" else ("xota2", "2")
        west = self.bbox("xbias")[0]
        y = {net: self.mid("xbias", net + index)[1] for net in ("VBP", "VCP", "VBN", "VCN")}
        pin = {net: self.mid(ota, net) for net in ("VBP", "VCP", "VBN")}
        # VBN straight over the OTA's input end
        self.path("VBN" + index, [(west + 0.1, y["VBN"]), (441.0, y["VBN"]), (420.0, y["VBN"]), (420.0, pin["VBN"][1])],
                  ["Metal3", "Metal5", "Metal5"])
        self.stack(420.0, pin["VBN"][1], "Metal4", "Metal5")
        # the others down to the strip along the OTA's outer edge, then up to their ports
        for net, x_drop, level, x_port, y_port, far in (
                ("VCP", 442.0, 4.94, pin["VCP"][0], pin["VCP"][1], 52.84),
                ("VBP", 443.0, 5.94, 330.0, pin["VBP"][1], None),
                ("VCN", 441.0, 6.94, 380.5, self.Y(row, 19.53), None)):
            points = [(west + 0.1, y[net]), (x_drop, y[net]), (x_drop, self.Y(row, level)), (x_port, self.Y(row, level)),
                      (x_port, y_port)]
            self.path(net + index, points, ["Metal3", "Metal4", "Metal5", "Metal5"])
            # VCP's line crosses both outputs alike, past its port
            if far:
                self.wire("Metal5", x_port, y_port, x_port, self.Y(row, far))
            self.cut(x_port, y_port, "Via4")

    def boosts(self, row):
        ota, index = ("xota1", "1") if row == "A" else ("xota2", "2")
        for side, offset in (("P", -16.5), ("N", 16.5)):
            # the booster's output is a Metal4 line 16.5 um off the OTA's axis
            boost = self.point(ota, offset, 53.0)[1]
            cascode = self.mid(ota, "CASCODE" + side)[1]
            net = "BOOST" + index + side
            self.path(net, [(386.0, boost), (394.5, boost), (394.5, cascode), (400.0, cascode)], ["Metal5"] * 3)
            for x, y in ((386.0, boost), (400.0, cascode)):
                self.stack(x, y, "Metal4", "Metal5")
            self.label("Metal5", 394.5, (boost + cascode) / 2, net)

    def cmc(self, row):
        ota, cmfb, index = ("xota1", "xcmfb1", "1") if row == "A" else ("xota2", "xcmfb2", "2")
        port = self.mid(ota, "CMC")[1]
        pin = self.mid(cmfb, "CMC")[1]
        east = self.bbox(cmfb)[2]
        # The run keeps to the midline between the two output lines, so that it couples to both
        # alike and stays 10 um off the OTA's TopMetal1 plates, which lie on one side of it only.
        level = self.Y(row, sum(OUTPUT_LEVELS) / 2)
        self.stack(424.0, port, "Metal4", "TopMetal1")
        self.path("CMC" + index, [(424.0, port), (424.0, level), (154.5, level), (154.5, pin)], ["TopMetal1"] * 3)
        self.stack(154.5, pin, "Metal3", "TopMetal1")
        self.wire("Metal3", east - 0.4, pin, 154.5, pin)
        self.label("TopMetal1", 300.0, level, "CMC" + index)

    def vcmref(self):
        west = self.bbox("xbias")[0]
        y = self.mid("xbias", "VCMREF")[1]
        pins = [self.mid(cmfb, "VCMREF")[1] for cmfb in ("xcmfb1", "xcmfb2")]
        east = self.bbox("xcmfb1")[2]
        self.path("VCMREF", [(west + 0.1, y), (156.0, y), (156.0, pins[0]), (east - 0.4, pins[0])],
                  ["Metal3", "Metal4", "Metal3"])
        self.path("VCMREF", [(156.0, y), (156.0, pins[1]), (east - 0.4, pins[1])], ["Metal4", "Metal3"])
        self.label("Metal3", 300.0, y, "VCMREF")

    def outputs(self, row):
        """The output pair west past its CMFB to the left channel, split into the CMFB at its axis."""
        ota, cmfb = ("xota1", "xcmfb1") if row == "A" else ("xota2", "xcmfb2")
        p, n = ("OUTP", "OUTN") if row == "A" else ("LPP", "LPN")
        x_channel = {p: COLUMNS[p], n: COLUMNS[n]}
        x_riser = {p: 319.5, n: 318.5}
        # each output is a Metal4 line 13.5 um off the OTA's axis
        port = {p: self.point(ota, -13.5, 120.0)[1], n: self.point(ota, 13.5, 120.0)[1]}
        level = {p: self.Y(row, OUTPUT_LEVELS[0]), n: self.Y(row, OUTPUT_LEVELS[1])}
        # The P riser crosses the N output on its way out, so both start past the far output and
        # each runs over both halves of the OTA, the N one as a stub, with the same Metal5.
        start = self.Y(row, 5.94)
        for net in (p, n):
            self.stack(x_riser[net], port[net], "Metal4", "Metal5")
            self.path(net, [(x_riser[net], start), (x_riser[net], level[net]), (x_channel[net], level[net])],
                      ["Metal5", "Metal3"])
            self.stack(x_channel[net], level[net], "Metal3", "Metal4")
        left, bottom, right, top = self.bbox(cmfb)
        axis = (left + right) / 2
        split = self.Y(row, 76.94)
        pins = {net: self.mid(cmfb, "OUT" + net[-1]) for net in (p, n)}
        for net, x_axis, x_edge, end in ((p, axis - 1.0, left - 2.6, left + 1.5), (n, axis + 1.0, right + 2.6, right - 1.5)):
            self.stack(x_axis, level[net], "Metal3", "Metal4")
            self.path(net, [(x_axis, level[net]), (x_axis, split), (x_edge, split), (x_edge, pins[net][1]), (end, pins[net][1])],
                      ["Metal4", "Metal3", "Metal4", "Metal3"])

    def phases(self):
        """Each driver's lines down the gap beside the CMFBs, into both, and out to their columns."""
        gap = {"P1LB": 59.3, "P2LB": 60.1, "P1L": 60.9, "P2L": 61.7, "P1E": 62.5, "P2E": 63.3}
        across = {"P1LB": -3.0, "P2LB": -2.0, "P1L": -1.0, "P2L": 1.0, "P1E": 2.0, "P2E": 3.0}
        west = self.bbox("xcmfb1")[0]
        for net, x in gap.items():
            pins = [self.mid(cmfb, net)[1] for cmfb in ("xcmfb1", "xcmfb2")]
            self.wire("Metal4", x, min(pins), x, max(pins))
            for y in pins:
                self.stack(x, y, "Metal3", "Metal4")
                self.wire("Metal3", x, y, west + 0.4, y)
            y = self.y_centre + across[net]
            self.stack(x, y, "Metal3", "Metal4")
            self.wire("Metal3", x, y, COLUMNS[net], y)
            self.stack(COLUMNS[net], y, "Metal3", "Metal4")
        for driver, index, row in (("xdriver1", "1", "A"), ("xdriver2", "2", "B")):
            for port, suffix in (("EARLY", "E"), ("LATE", "L"), ("LATEB", "LB")):
                net = "P" + index + suffix
                y = self.mid(driver, port)[1]
                self.wire("Metal2", self.pin(driver, port)[2] - 0.3, y, gap[net], y)
                # the late line's cut would land beside the other phase's CMFB stub
                if suffix == "L":
                    self.wire("Metal2", gap[net], y, gap[net], self.Y(row, 56.56))
                    y = self.Y(row, 56.56)
                # a cut within half a micron of the CMFB stub's own cut shares it
                for cmfb in ("xcmfb1", "xcmfb2"):
                    pin = self.mid(cmfb, net)[1]
                    if abs(pin - y) < 0.5:
                        self.wire("Metal2", gap[net], y, gap[net], pin)
                        y = pin
                self.stack(gap[net], y, "Metal2", "Metal4")

    def columns(self):
        """The left channel's columns and their stubs into both networks' west edges."""
        n1, n2 = "xnetwork1", "xnetwork2"
        edge = self.bbox(n1)[0]
        spans = {}
        for net in ("P1L", "P1LB", "P2L", "P2LB", "VCMO", "P1E", "P2E", "VCMI"):
            ys = [self.mid(network, net)[1] for network in (n1, n2)]
            if net in ("P1E", "P2E"):
                ys.append(self.y_centre)
            spans[net] = ys
            x = COLUMNS[net]
            self.wire("Metal4", x, min(ys), x, max(ys))
            for y in ys[:2]:
                self.stack(x, y, "Metal3", "Metal4")
                self.wire("Metal3", x, y, edge + 0.5, y)
        # VSS beside each reference
        for x, net in ((COLUMNS["VCMO"] - 1.0, "VCMO"), (COLUMNS["VCMO"] + 1.0, "VCMO"),
                       (COLUMNS["VCMI"] - 1.0, "VCMI"), (COLUMNS["VCMI"] + 1.0, "VCMI")):
            self.wire("Metal4", x, min(spans[net]), x, max(spans[net]))
            self.guards.append((x, min(spans[net]), max(spans[net])))

        # VCMO on to each CMFB's east edge along the channel between network and row
        east = self.bbox("xcmfb1")[2]
        for row, cmfb in (("A", "xcmfb1"), ("B", "xcmfb2")):
            y = self.Y(row, 80.44)
            pin = self.mid(cmfb, "VCMO")[1]
            self.stack(COLUMNS["VCMO"], y, "Metal3", "Metal4")
            self.path("VCMO", [(COLUMNS["VCMO"], y), (158.0, y), (158.0, pin), (east - 0.4, pin)], ["Metal3", "Metal4", "Metal3"])
            # VSS between VCMO and the output pair beside it, from the VSS column east of VCMO
            guard = self.Y(row, 79.64)
            self.wire("Metal3", COLUMNS["VCMO"] + 1.0, guard, 157.0, guard)
            self.stack(COLUMNS["VCMO"] + 1.0, guard, "Metal3", "Metal4")

        # VSS between the two output pairs, from the lowpass stubs to the output stubs
        low, high = self.mid(n2, "LPP")[1] + 1.0, self.mid(n1, "OUTP")[1] - 1.3
        self.wire("Metal4", 25.0, low, 25.0, high)
        self.guards.append((25.0, low, high))

        # the output pairs up to network 1's OUT tracks and the lowpass pair down to network 2's LP tracks
        for network, nets in ((n1, ("OUTP", "OUTN")), (n2, ("LPP", "LPN"))):
            for net in nets:
                left_track = self.pin(network, net)
                y = (left_track[1] + left_track[3]) / 2
                x = COLUMNS[net]
                self.stack(x, y, "Metal3", "Metal4")
                self.wire("Metal3", x, y, edge + 0.5, y)

    def splits(self):
        """Pairs that enter a network by both edges split at its axis: OUT under network 2, IN and LP over network 1."""
        n1, n2 = "xnetwork1", "xnetwork2"
        left, bottom, right, top = self.bbox(n2)
        axis = (left + right) / 2
        tracks = {net: self.mid(n2, net)[1] for net in ("OUTP", "OUTN")}
        # the output pair down the left channel, under network 2 to its axis, the output pins below
        level = {"OUTP": RING + 5.0, "OUTN": RING + 4.0}
        split = RING + 7.0
        n1_out = {net: self.mid(n1, net)[1] for net in ("OUTP", "OUTN")}
        for net, x_column, x_axis, x_edge in (("OUTP", COLUMNS["OUTP"], axis + 0.5, right + 0.7), ("OUTN", COLUMNS["OUTN"], axis - 0.5, left - 0.5)):
            self.path(net, [(x_column, n1_out[net]), (x_column, level[net]), (x_axis, level[net]), (x_axis, split),
                            (x_edge, split), (x_edge, tracks[net]), (left + 0.5 if net == "OUTN" else right - 0.5, tracks[net])],
                      ["Metal4", "Metal3", "Metal4", "Metal3", "Metal4", "Metal3"])
            self.wire("Metal4", x_axis, level[net], x_axis, 0.15)
            self.port(net, "Metal4", x_axis, 0.15)

        # over network 1: the input pair from the west edge, the lowpass pair up the left channel
        left, bottom, right, top = self.bbox(n1)
        axis = (left + right) / 2
        tracks = {net: self.mid(n1, net)[1] for net in ("INP", "INN", "LPP", "LPN")}
        lp_low = {net: self.mid(n2, net)[1] for net in ("LPP", "LPN")}
        y_in = {"INP": top + 3.65, "INN": top + 4.65}
        y_lp = {"LPP": top + 6.9, "LPN": top + 7.9}
        split_in, split_lp = top + 0.9, top + 1.9
        # VSS lines outside the input pair (1 um) and the lowpass pair (1.25 um) across the whole
        # width, so that each line has VSS on its outer side and no fill stripe beside one line only
        for y in (top + 2.65, top + 5.65, top + 9.15):
            self.wire("Metal3", VSS_LINE, y, self.width - VSS_LINE, y)
            self.stack(VSS_LINE, y, "Metal3", "Metal4")
            self.stack(self.width - VSS_LINE, y, "Metal3", "Metal4")
        for net, x_axis, x_edge in (("INP", axis - 0.5, left - 0.5), ("INN", axis + 0.5, right + 0.9)):
            self.path(net, [(0.15, y_in[net]), (x_axis, y_in[net]), (x_axis, split_in), (x_edge, split_in),
                            (x_edge, tracks[net]), (left + 0.5 if net == "INP" else right - 0.5, tracks[net])],
                      ["Metal3", "Metal4", "Metal3", "Metal4", "Metal3"])
            self.port(net, "Metal3", 0.15, y_in[net])
        # INP drops 1 um less to its split, and makes it up below its edge riser
        self.wire("Metal4", left - 0.5, tracks["INP"], left - 0.5, tracks["INP"] - (y_in["INN"] - y_in["INP"]))
        for net, x_column, x_axis, x_edge in (("LPP", COLUMNS["LPP"], axis - 1.5, left - 1.5), ("LPN", COLUMNS["LPN"], axis + 1.5, right + 1.9)):
            self.path(net, [(x_column, lp_low[net]), (x_column, y_lp[net]), (x_axis, y_lp[net]), (x_axis, split_lp),
                            (x_edge, split_lp), (x_edge, tracks[net]), (left + 0.5 if net == "LPP" else right - 0.5, tracks[net])],
                      ["Metal4", "Metal3", "Metal4", "Metal3", "Metal4", "Metal3"])
            self.wire("Metal4", x_axis, y_lp[net], x_axis, self.height - 0.15)
            self.port(net, "Metal4", x_axis, self.height - 0.15)

        # The late tracks get stubs of the same length at the edge they do not leave by, so
        # that both lines of each split cross the same metal.
        for network, nets in ((n1, ("P1L", "P1LB", "P2L", "P2LB", "VCMO", "VDD")), (n2, ("P1L", "P1LB", "P2L", "P2LB", "VCMO"))):
            east = self.bbox(network)[2]
            for net in nets:
                y = self.mid(network, net)[1]
                self.wire("Metal3", east - 0.5, y, east + 2.5, y)
        west = self.bbox(n2)[0]
        self.wire("Metal3", west + 0.5, self.mid(n2, "VDD")[1], west - 2.5, self.mid(n2, "VDD")[1])

    def pins_west(self):
        """Clocks and references from the west edge under the ring, IBIAS from the east."""
        for driver, net in (("xdriver1", "PH1"), ("xdriver2", "PH2")):
            y = self.mid(driver, "PH")[1]
            self.wire("Metal2", 0.15, y, self.pin(driver, "PH")[0] + 0.3, y)
            self.port(net, "Metal2", 0.15, y)
        for net, y in (("VCMI", self.Y("A", 21.0)), ("VCMO", self.Y("B", 150.0))):
            self.wire("Metal3", 0.15, y, COLUMNS[net], y)
            self.stack(COLUMNS[net], y, "Metal3", "Metal4")
            self.port(net, "Metal3", 0.15, y)
        self.wire("Metal4", COLUMNS["VCMI"], self.Y("A", 21.0), COLUMNS["VCMI"], self.mid("xnetwork1", "VCMI")[1])
        y = self.mid("xbias", "IBIAS")[1]
        self.wire("Metal3", self.pin("xbias", "IBIAS")[2] - 0.3, y, self.width - 0.15, y)
        self.port("IBIAS", "Metal3", self.width - 0.15, y)

    def supplies(self):
        """The rings, and each block's VDD its own labelled TopMetal2 strap to the VDD ring."""
        w, h = self.width, self.height
        notch = NOTCH
        for layer, (inner, outer) in (("TopMetal2", VSS_RING), ("TopMetal1", VDD_RING)):
            self.box(layer, inner, inner, w - inner, outer)
            self.box(layer, inner, h - outer, w - inner, h - inner)
            self.box(layer, inner, inner, outer, h - inner)
            for bottom, top in ((inner, notch[0]), (notch[1], h - inner)) if layer == "TopMetal2" else ((inner, h - inner),):
                self.box(layer, w - outer, bottom, w - inner, top)
        self.port("VSS", "TopMetal2", VSS_LINE, h / 2)
        self.box("TopMetal2", w - VDD_LINE, notch[0] + 2.0, w, notch[1] - 2.0)
        self.cut(w - VDD_LINE, (notch[0] + notch[1]) / 2, "TopVia2")
        self.port("VDD", "TopMetal2", w - 0.5, (notch[0] + notch[1]) / 2)
        ring_west, ring_east, ring_bottom = VDD_LINE, w - VDD_LINE, VDD_LINE

        def strap(net, x, y, x_ring, y_ring=None):
            """A TopMetal2 strap from a block's stack across or down to its ring."""
            end = (x_ring, y) if y_ring is None else (x, y_ring)
            self.wire("TopMetal2", x, y, *end)
            if net == "VDD":
                self.cut(*end, "TopVia2")
            # a text label, which names the strap without making it a pin of the abstract
            where = db.Trans(um((x + end[0]) / 2), um((y + end[1]) / 2))
            self.top.shapes(self.layout.layer(LAYERS["TopMetal2"][0], 25)).insert(db.Text(net, where))

        # networks: VDD from the east ends of their tracks, VSS from their tie rows' Metal1
        for network, x_stack, down in (("xnetwork1", 519.5, False), ("xnetwork2", 505.0, True)):
            left, bottom, right, top = self.bbox(network)
            y = self.mid(network, "VDD")[1]
            self.wire("Metal3", right - 0.5, y, x_stack, y)
            self.stack(x_stack, y, "Metal3", "TopMetal2")
            if down:
                strap("VDD", x_stack, y, None, ring_bottom)
            else:
                strap("VDD", x_stack, y, ring_east)
            tie = self.pin(network, "VSS")
            y = (tie[1] + tie[3]) / 2
            self.wire("Metal1", left + 0.4, y, left - 1.0, y, 0.5)
            self.stack(left - 1.0, y, "Metal1", "TopMetal2")
            strap("VSS", left - 1.0, y, VSS_LINE)

        for row in ("A", "B"):
            ota, cmfb, driver = ("xota1", "xcmfb1", "xdriver1") if row == "A" else ("xota2", "xcmfb2", "xdriver2")
            # OTA: VDD up its own riser to a strap along its outer edge
            y = self.mid(ota, "VDD")[1]
            self.stack(340.0, y, "Metal4", "Metal5")
            self.wire("Metal5", 340.0, y, 340.0, self.Y(row, 74.74))
            self.stack(340.0, self.Y(row, 74.74), "Metal5", "TopMetal2")
            strap("VDD", 340.0, self.Y(row, 74.74), ring_west)
            # CMFB: both rails from its east end
            east = self.bbox(cmfb)[2]
            rail = self.pin(cmfb, "VDD")
            y = (rail[1] + rail[3]) / 2
            self.wire("Metal1", east - 0.6, y, 151.8, y, 0.5)
            self.stack(151.5, y, "Metal1", "TopMetal2")
            strap("VDD", 151.5, y, ring_west)
            y_vss = self.Y(row, 66.94)
            self.wire("Metal1", east - 0.6, y_vss, 151.8, y_vss, 0.5)
            self.stack(151.5, y_vss, "Metal1", "TopMetal2")
            strap("VSS", 151.5, y_vss, VSS_LINE)
            # driver: VDD rail to the west, VSS rail joined to the CMFB's strap, both at the networks' west edge
            x_west, x_strap = self.bbox(driver)[0], self.bbox("xnetwork1")[0]
            y = self.point(driver, 12.23, 17.3)[1]
            self.wire("Metal1", x_west + 0.8, y, x_strap, y, 0.5)
            self.stack(x_strap, y, "Metal1", "TopMetal2")
            strap("VDD", x_strap, y, ring_west)
            y = self.point(driver, 12.23, 0.5)[1]
            self.wire("Metal1", x_west + 0.8, y, x_strap, y, 0.5)
            self.wire("Metal1", x_strap, y, x_strap, y_vss, 0.5)
            self.stack(x_strap, y_vss, "Metal1", "TopMetal2")
            # OTA VSS into the shield over its input
            self.stack(436.0, self.mid(ota, "VSS")[1], "Metal4", "TopMetal2")

        # bias: VDD around its south side to the east ring, VSS to the east ring
        west = self.bbox("xbias")[0]
        y = self.mid("xbias", "VDD")[1]
        below = self.bbox("xbias")[1] - 2.0
        self.path("VDD", [(west + 0.1, y), (447.5, y), (447.5, below), (520.0, below)], ["Metal3", "Metal4", "Metal3"])
        self.stack(520.0, below, "Metal3", "TopMetal2")
        strap("VDD", 520.0, below, ring_east)
        x, y = self.mid("xbias", "VSS")
        self.wire("Metal3", self.pin("xbias", "VSS")[2] - 0.3, y, 520.5, y)
        self.stack(520.5, y, "Metal3", "TopMetal2")
        strap("VSS", 520.5, y, w - VSS_LINE)

    def shields(self):
        """VSS TopMetal2 2 um beyond every summing-node route and over what the cells leave open of their summing nodes."""
        shield = db.Region()
        for points in self.shielded:
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                shield.insert(db.Box(um(min(x1, x2) - 2.0), um(min(y1, y2) - 2.0), um(max(x1, x2) + 2.0), um(max(y1, y2) + 2.0)))
        for row in ("A", "B"):
            self.box("TopMetal2", self.shielded[0][1][0] - 2.0, self.Y(row, 95.0), self.width - VSS_LINE, self.Y(row, 99.0))
        for name, (cell, trans) in self.instances.items():
            if cell in ("usvar_ota", "usvar_network1", "usvar_network2"):
                ports = ("INP", "INN") if cell == "usvar_ota" else ("X" + cell[-1] + "P", "X" + cell[-1] + "N")
                open_shapes = open_summing_shapes(self.layout, self.cells[cell], ports, cell != "usvar_ota").transformed(trans)
                shield += db.Region([piece.bbox() for piece in open_shapes.sized(um(1.0)).merged().each()])
        # Gaps under 2 um between the pieces and the cells' own shields are closed, so that no two
        # face each other across less than TopMetal2's spacing. The cells hold no other TopMetal2.
        own = db.Region(self.top.shapes(self.layers["TopMetal2"]))
        cells = db.Region(self.top.begin_shapes_rec(self.layers["TopMetal2"])) - own
        self.shield_region = ((shield + cells).sized(um(1.0)).sized(-um(1.0)) & shield.sized(um(2.0))) - cells
        self.top.shapes(self.layers["TopMetal2"]).insert(self.shield_region)

    def fill(self):
        """VSS fill over the channels and under the ring, joined to a Metal4 line stacked up to the VSS ring every 40 um."""
        w, h = self.width, self.height
        seed = db.Region()
        line = VSS_LINE
        sides = [(line, line, w - line, line), (line, h - line, w - line, h - line),
                 (line, line, line, h - line), (w - line, line, w - line, h - line)]
        for x1, y1, x2, y2 in sides:
            seed.insert(db.Box(um(x1 - 0.5), um(y1 - 0.5), um(x2 + 0.5), um(y2 + 0.5)))
        # clear of the pins that leave on Metal4
        keep = db.Region()
        for net in ("OUTP", "OUTN", "LPP", "LPN"):
            for x, y, layer in self.ports_drawn[net]:
                keep.insert(db.Box(um(x - 2.5), um(y - 4.0), um(x + 2.5), um(y + 4.0)))
        seed -= keep
        self.top.shapes(self.layers["Metal4"]).insert(seed)
        for x1, y1, x2, y2 in sides:
            length = max(x2 - x1, y2 - y1)
            for step in range(1, int(length // 40.0)):
                x, y = (x1 + 40.0 * step, y1) if y1 == y2 else (x1, y1 + 40.0 * step)
                clear = keep.interacting(db.Region(db.Box(um(x - 2.0), um(y - 2.0), um(x + 2.0), um(y + 2.0)))).is_empty()
                # none in the VSS ring's notch for the VDD pin
                if clear and not (x > w - 5.0 and NOTCH[0] - 5.0 < y < NOTCH[1] + 5.0):
                    self.stack(x, y, "Metal4", "TopMetal2")

        # the VSS columns beside the references join the line at their lower ends
        for x, low, high in self.guards:
            self.wire("Metal4", x, low, x, low - 4.4)
            self.stack(x, low - 4.4, "Metal3", "Metal4")
            self.wire("Metal3", x, low - 4.4, line, low - 4.4)
            self.stack(line, low - 4.4, "Metal3", "Metal4")

        area = db.Region(db.Box(um(0.5), um(0.5), um(w - 0.5), um(h - 0.5)))
        for name in self.instances:
            left, bottom, right, top = self.bbox(name)
            area -= db.Region(db.Box(um(left), um(bottom), um(right), um(top)))
        # none near the summing-node tracks, so that both nodes of a pair see the same
        area -= self.shield_region.sized(um(1.0))
        vss_fill(self.drawing, area, ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"], {"Metal4": seed})

    def port(self, net, layer, x, y):
        """A pin's label on a pad of 0.6 by 2 um from the edge, where a router finds it past the obstruction."""
        self.ports_drawn.setdefault(net, []).append((x, y, layer))
        if layer.startswith("TopMetal"):
            # a supply pin is a stretch of its ring or tab, 2 um deep from the edge and 8 um long
            edge = 0.0 if x < self.width / 2 else self.width
            pad = (edge, y - 4.0, edge + (2.0 if edge == 0.0 else -2.0), y + 4.0)
        elif x < 1.0 or x > self.width - 1.0:
            edge = 0.0 if x < 1.0 else self.width
            pad = (edge, y - 0.3, edge + (2.0 if edge == 0.0 else -2.0), y + 0.3)
        else:
            edge = 0.0 if y < 1.0 else self.height
            pad = (x - 0.3, edge, x + 0.3, edge + (2.0 if edge == 0.0 else -2.0))
        self.box(layer, *pad)
        (x1, x2), (y1, y2) = sorted(pad[0::2]), sorted(pad[1::2])
        self.top.shapes(self.pins[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        self.top.shapes(self.pins[layer]).insert(db.Text(net, db.Trans(um(x), um(y))))

    def report(self):
        area = self.width * self.height
        cells = sum(self.cells[cell].dbbox().area() for cell, _ in self.instances.values())
        lines = [f"macro {self.width:.2f} x {self.height:.2f} um, {area:.0f} um2 ({area / 1e6:.4f} mm2) with its ring",
                 f"cells {cells:.0f} um2 ({100 * cells / area:.1f}% of the macro), channels and ring {area - cells:.0f} um2"]
        for name, (cell, trans) in sorted(self.instances.items()):
            left, bottom, right, top = self.bbox(name)
            lines.append(f"{name:10s} {cell:15s} x {left:8.2f} to {right:8.2f}  y {bottom:8.2f} to {top:8.2f}")
        return "\n".join(lines)


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    macro = Macro(layout)
    macro.floorplan()
    print(macro.report())
    if FLOORPLAN:
        layout.write(os.path.join(OUT, "usvar_biquad_floorplan.gds"))
        return
    for row in ("A", "B"):
        for step in (macro.summing_nodes, macro.bias_lines, macro.boosts, macro.cmc, macro.outputs):
            step(row)
    for step in (macro.vcmref, macro.phases, macro.columns, macro.splits, macro.pins_west, macro.supplies, macro.shields, macro.fill):
        step()
    layout.write(os.path.join(OUT, "usvar_biquad.gds"))


if __name__ == "__main__":
    main()
