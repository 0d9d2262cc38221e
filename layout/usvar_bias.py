# Usvar bias layout: usvar_bias from the SG13_dev PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, um  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", "build/layout")

# unit sizes (w, l in um), one finger each
SOURCE_BOTTOM = ("nmos", 1.0, 4.0)
SOURCE_TOP = ("nmos", 2.0, 1.0)
SINK = ("nmos", 6.9, 2.0)
VCN_TOP = ("nmos", 5.0, 4.0)
VCN_BOTTOM = ("nmos", 1.0, 3.75)
FEED = ("pmos", 8.0, 2.0)
CASCODE = ("pmos", 10.0, 0.5)
VCP = ("pmos", 3.7, 4.0)

GAP = 0.4
LINE = 0.29

# Self-cascoded sources on IBIAS, bottom unit (drain, source) and top unit (drain, source)
SOURCES = {
    "R": (("REFS", "VSS"), ("IBIAS", "REFS")),
    "P1": (("PREFS1", "VSS"), ("VBP1", "PREFS1")),
    "P2": (("PREFS2", "VSS"), ("VBP2", "PREFS2")),
    "V1": (("VCPS1", "VSS"), ("VCP1", "VCPS1")),
    "V2": (("VCPS2", "VSS"), ("VCP2", "VCPS2")),
}
SOURCE_ORDER = ("R", "P1", "P2", "V1", "R", "R", "V2", "P2", "P1", "R")

# VBP feeds and their cascodes: feed drain, cascode drain
FEEDS = {"P": ("PCASC", "VBP"), "N": ("NFEED", "VBN"), "V": ("VCNFEED", "VCNG"), "R": ("RFEED", "VCMREF")}
FEED_ORDER = ("P", "N", "V", "R", "P", "V", "N", "P")

# Metal3 columns (x, um); VDD and IBIAS share one, at heights of their own
COLUMNS = {
    "VSS": -30.81, "VBP1": -30.21, "VBN1": -29.01, "VCNG1": -28.41,
    "VBP2": 30.01, "VBN2": 28.81, "VCNG2": 28.21, "IBIAS": 30.61, "VDD": 30.61,
    "VCMREF": 0.0,
}

RING = 35.0
TAP_INNER = 33.5
WELL = 32.9


class Bias:
    def __init__(self, layout):
        self.cell = Drawing(layout, "usvar_bias")
        self.lines = {}      # (net, y) -> [x, ...]
        self.taps = {}       # net -> [y, ...] of rails its column joins
        self.rows = []       # outlines of the matched rows

    # devices

    def device(self, size, x, y, drain, gate, source, rails, levels, gate_up=True):
        """One finger, source on its left strip. A net in rails reaches that rail on Metal1;
        any other net reaches its Metal2 line at y + levels[net]."""
        kind, w, l = size
        cell = self.cell
        cell.pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        top = y + w

        def reach(strip, net, width=0.16, start=None):
            if net in rails:
                target = rails[net]
                edge = start if start is not None else (top - 0.1 if target > top else y + 0.1)
                cell.vwire("Metal1", strip, min(edge, target), max(edge, target), width)
                return
            level = y + levels[net]
            if level + 0.145 > top or level - 0.145 < y:
                edge = start if start is not None else (top - 0.1 if level > top else y + 0.1)
                cell.vwire("Metal1", strip, min(edge, level) - 0.145, max(edge, level) + 0.145, width)
            cell.via(strip, level, "Metal1", "Metal2")
            self.lines.setdefault((net, round(level, 3)), []).append(strip)

        reach(x + 0.15, source)
        reach(x + l + 0.53, drain)

        # gate bar and contact beyond one end of the finger
        gate_x = x + 0.34 + l / 2
        if gate_up is None:
            gate_up = rails.get(gate, top + 1.0) > top
        edge, sign = (top, 1) if gate_up else (y, -1)
        cell.box("GatPoly", gate_x - l / 2, edge, gate_x + l / 2, edge + sign * 0.3)
        cell.box("GatPoly", gate_x - l / 2 - 0.1, edge + sign * 0.3, gate_x + l / 2 + 0.1, edge + sign * 0.6)
        cell.box("Cont", gate_x - 0.08, edge + sign * 0.37, gate_x + 0.08, edge + sign * 0.53)
        cell.box("Metal1", gate_x - 0.155, edge + sign * 0.295, gate_x + 0.155, edge + sign * 0.605)
        reach(gate_x, gate, width=0.2, start=edge + sign * 0.45)
        return x + l + 0.68

    def row(self, size, x, y, units, rails, levels, gap=GAP, matched=True):
        """Units left to right from x: (drain, gate, source) each, or None for a dummy on its rail."""
        kind, w, l = size
        rail = next(iter(rails))
        start = x
        for nets in units:
            if nets is None:
                nets = (rail, rail, rail)
                x = self.device(size, x, y, *nets, rails, levels, gate_up=None) + gap
            else:
                x = self.device(size, x, y, *nets, rails, levels) + gap
        if matched:
            self.rows.append((start, y, x - gap, y + w))
        return x - gap

    # wiring

    def tap(self, net, y):
        self.taps.setdefault(net, []).append(y)

    def wire(self):
        cell = self.cell
        spans = {}
        for (net, y), xs in self.lines.items():
            if net in COLUMNS:
                xs = xs + [COLUMNS[net]]
            low, high = min(xs) - 0.145, max(xs) + 0.145
            # a line of one via pad would miss the Metal2 area rule
            if high - low < 0.6:
                middle = (low + high) / 2
                low, high = middle - 0.3, middle + 0.3
            cell.hwire("Metal2", low, high, y, LINE)
            spans.setdefault(y, []).append((low, high, net))
        for y, found in spans.items():
            found.sort()
            for (low, high, net), (next_low, _, other) in zip(found, found[1:]):
                assert next_low - high >= 0.21, f"Metal2 lines of {net} and {other} meet at y = {y}"

        # columns, each over the lines and rails of its own net
        reach = {}
        for (net, y) in self.lines:
            if net in COLUMNS:
                cell.via(COLUMNS[net], y, "Metal2", "Metal3")
                reach.setdefault(net, []).append(y)
        for net, ys in self.taps.items():
            for y in ys:
                cell.via(COLUMNS[net], y, "Metal1", "Metal3")
            reach.setdefault(net, []).extend(ys)
        for net, ys in reach.items():
            if len(ys) > 1:
                cell.vwire("Metal3", COLUMNS[net], min(ys) - 0.145, max(ys) + 0.145, LINE)
        self.reach = reach

    def draw(self):
        cell = self.cell

        # substrate ring, its bottom row the tie of the sources
        cell.pcell("ptap1", -RING, 0.0, w=f"{2 * RING:g}u", l="1u")
        ring_top = 56.5
        cell.pcell("ptap1", -RING, ring_top, w=f"{2 * RING:g}u", l="1u")
        for x in (-RING, RING - 1.0):
            cell.pcell("ptap1", x, 1.6, w="1u", l=f"{ring_top - 2.2:g}u")
        for x in (-RING + 0.5, RING - 0.5):
            cell.vwire("Metal1", x, 0.5, ring_top + 0.5, 0.6)
        self.tap("VSS", 0.5)

        # NMOS sources on IBIAS: bottom units over the ring, top units above their channel
        pitch = SOURCE_BOTTOM[2] + 0.68 + GAP
        x0 = -(len(SOURCE_ORDER) + 2) * pitch / 2 + GAP / 2
        y_bottom, y_top = 2.0, 7.6
        channel = {"IBIAS": 2.0, "REFS": 2.6, "PREFS1": 3.2, "PREFS2": 3.8, "VCPS1": 4.4, "VCPS2": 5.0}
        upper = {"IBIAS": 3.0, "VBP1": 3.6, "VBP2": 4.2, "VCP1": 4.8, "VCP2": 5.4}
        channel_top = {net: level + y_bottom - y_top for net, level in channel.items()}
        bottoms = [None] + [(SOURCES[name][0][0], "IBIAS", SOURCES[name][0][1]) for name in SOURCE_ORDER] + [None]
        tops = [None] + [(SOURCES[name][1][0], "IBIAS", SOURCES[name][1][1]) for name in SOURCE_ORDER] + [None]
        y_tie = 13.6
        self.row(SOURCE_BOTTOM, x0, y_bottom, bottoms, {"VSS": 0.5}, channel, gap=GAP)
        x = x0 + 0.6
        for nets in tops:
            rails = {"VSS": y_tie + 0.5}
            levels = {**channel_top, **upper}
            if nets is None:
                self.device(SOURCE_TOP, x, y_top, "VSS", "VSS", "VSS", rails, levels)
            else:
                self.device(SOURCE_TOP, x, y_top, *nets, rails, levels)
            x += pitch
        self.rows.append((x0 + 0.6, y_top, x - pitch + SOURCE_TOP[2] + 0.68, y_top + SOURCE_TOP[1]))

        # tie row between the sources and the replicas
        cell.pcell("ptap1", -TAP_INNER, y_tie, w=f"{2 * TAP_INNER:g}u", l="1u")
        for side in (-1, 1):
            cell.box("Metal1", side * (RING - 0.08), y_tie + 0.2, side * (TAP_INNER - 0.3), y_tie + 0.8)
        self.tap("VSS", y_tie + 0.5)

        # sink-gate replicas with the CMFB reference diode at the centre, VCN replicas either side
        y_band = 15.6
        rails = {"VSS": y_tie + 0.5}
        sink_levels = {"VBN1": 7.9, "VCMREF": 7.9, "VBN2": 7.9}
        width = SINK[2] + 0.68
        x = -(5 * width + 4 * GAP) / 2
        sinks = [None, ("VBN1", "VBN1", "VSS"), ("VCMREF", "VCMREF", "VSS"), ("VBN2", "VBN2", "VSS"), None]
        right = self.row(SINK, x, y_band, sinks, rails, sink_levels)
        for side, index in ((-1, "1"), (1, "2")):
            levels = {"VCNG" + index: 8.5, "VCN" + index: 9.1}
            top = ("VCNG" + index, "VCNG" + index, "VCN" + index)
            bottom = ("VCN" + index, "VCNG" + index, "VSS")
            span = VCN_TOP[2] + 0.68 + GAP + VCN_BOTTOM[2] + 0.68
            start = right + 2.0 if side > 0 else -right - 2.0 - span
            first, second = (bottom, top) if side > 0 else (top, bottom)
            sizes = (VCN_BOTTOM, VCN_TOP) if side > 0 else (VCN_TOP, VCN_BOTTOM)
            x = start
            for size, nets in zip(sizes, (first, second)):
                x = self.device(size, x, y_band, *nets, rails, levels) + GAP
            self.rows.append((start, y_band, x - GAP, y_band + VCN_TOP[1]))

        # PMOS: the VBP feeds over the well's lower tie, their cascodes above, one column each
        y_ntap, y_feed, y_cascode, y_ntap_top = 25.6, 27.6, 39.6, 53.6
        for y in (y_ntap, y_ntap_top):
            cell.pcell("ntap1", -WELL + 0.4, y, w=f"{2 * (WELL - 0.4):g}u", l="1u")
            self.tap("VDD", y + 0.5)
        cell.box("NWell", -WELL, y_ntap - 0.4, WELL, y_ntap_top + 1.4)
        feed_pitch = FEED[2] + 0.68 + GAP
        count = 2 * len(FEED_ORDER) + 2
        x0 = -29.25
        units = []
        for index, order in (("1", FEED_ORDER), ("2", FEED_ORDER[::-1])):
            units += [(FEEDS[name], index) for name in order]
        units = [None] + units + [None]
        feed_levels = {"VBP1": 1.0, "VBP2": 1.0, "PCASC1": 1.6, "PCASC2": 1.6, "NFEED1": 2.2, "NFEED2": 2.2,
                       "VCNFEED1": 2.8, "VCNFEED2": 2.8, "RFEED1": 3.4, "RFEED2": 3.4}
        feed_levels = {net: level + FEED[1] for net, level in feed_levels.items()}
        cascode_levels = {"VCP1": 1.0, "VCP2": 1.0, "VBP1": 1.6, "VBP2": 1.6, "VBN1": 2.2, "VBN2": 2.2,
                          "VCNG1": 2.8, "VCNG2": 2.8, "VCMREF": 3.4}
        cascode_levels = {net: level + CASCODE[1] for net, level in cascode_levels.items()}
        below = {net: level + y_feed - y_cascode for net, level in feed_levels.items()}
        feed_rails = {"VDD": y_ntap + 0.5}
        cascode_rails = {"VDD": y_ntap_top + 0.5}
        shift = FEED[2] + 0.38
        for position, unit in enumerate(units):
            x = x0 + position * feed_pitch
            if unit is None:
                self.device(FEED, x, y_feed, "VDD", "VDD", "VDD", feed_rails, feed_levels, gate_up=False)
                self.device(CASCODE, x + shift, y_cascode, "VDD", "VDD", "VDD", cascode_rails, cascode_levels)
                continue
            (inner, outer), index = unit
            self.device(FEED, x, y_feed, inner + index, "VBP" + index, "VDD", feed_rails, feed_levels)
            self.device(CASCODE, x + shift, y_cascode, outer if outer == "VCMREF" else outer + index,
                        "VCP" + index, inner + index, cascode_rails, {**below, **cascode_levels})
        right = x0 + (count - 1) * feed_pitch + FEED[2] + 0.68
        cascode_left, cascode_right = x0 + shift, x0 + (count - 1) * feed_pitch + shift + CASCODE[2] + 0.68
        self.rows.append((x0, y_feed, right, y_feed + FEED[1]))
        self.rows.append((cascode_left, y_cascode, cascode_right, y_cascode + CASCODE[1]))

        # VCP diodes at the ends of the cascode row
        vcp_width = VCP[2] + 0.68
        for index, x in (("1", cascode_left - GAP - vcp_width), ("2", cascode_right + GAP)):
            net = "VCP" + index
            self.device(VCP, x, y_cascode, net, net, "VDD", cascode_rails, cascode_levels)
            COLUMNS[net] = x + 0.34 + VCP[2] / 2

        # The P+ implants of units 0.4 um apart would leave slivers, so each row gets one.
        for low, high, bottom, top in ((x0, right, y_feed, y_feed + FEED[1]),
                                       (cascode_left - GAP - vcp_width, cascode_right + GAP + vcp_width,
                                        y_cascode, y_cascode + CASCODE[1])):
            cell.box("pSD", low - 0.18, bottom - 0.3, high + 0.18, top + 0.3)

        self.wire()

        # ports
        labels = {"VCN1": None, "VCN2": None}
        for (net, y), xs in self.lines.items():
            if net in labels and labels[net] is None:
                labels[net] = ((min(xs) + max(xs)) / 2, y)
        for net, (x, y) in labels.items():
            cell.label("Metal2", x, y, net)
        for net in ("IBIAS", "VBP1", "VCP1", "VBN1", "VBP2", "VCP2", "VBN2", "VCMREF", "VSS", "VDD"):
            ys = self.reach[net]
            cell.label("Metal3", COLUMNS[net], (min(ys) + max(ys)) / 2, net)
        return cell


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    drawing = Bias(layout).draw()
    layout.write(os.path.join(OUT, drawing.cell.name + ".gds"))


if __name__ == "__main__":
    main()
