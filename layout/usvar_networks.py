# Usvar switch networks: usvar_network1 and usvar_network2 from the SG13_dev PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, um  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", "build/layout")

UNIT = 14.8
GAP = 3.4
PITCH = UNIT + GAP
TRACK = 1.0

# Capacitor arrays of each network, left to right: whole units and fractional square (um)
# of each half, then the top and bottom plate nets of the P and the N half
ARRAYS = {
    "usvar_network1": [
        ("c1", 86, 4.845, ("X1P", "OUTP"), ("X1N", "OUTN")),
        ("a", 14, 6.515, ("a_top_p", "a_bottom_p"), ("a_top_n", "a_bottom_n")),
        ("b", 1, 14.725, ("b_top_p", "b_bottom_p"), ("b_top_n", "b_bottom_n")),
        ("d", 2, None, ("d_top_p", "d_bottom_p"), ("d_top_n", "d_bottom_n")),
    ],
    "usvar_network2": [
        ("c", 27, 13.425, ("c_top_p", "c_bottom_p"), ("c_top_n", "c_bottom_n")),
        ("c2", 86, 4.845, ("X2P", "LPP"), ("X2N", "LPN")),
    ],
}

# Switch devices: NMOS and PMOS width, length and fingers as in the schematic
SWITCHES = {
    "tg_c": ((108, 0.13, 6), (144, 0.13, 16)),
    "nsw_c": ((8, 0.13, 1), None),
    "tg_small": ((9, 0.13, 1), (12, 0.13, 2)),
    "tg_a": ((54, 0.13, 3), (72, 0.13, 8)),
    "nsw_small": ((1, 0.13, 1), None),
    "nsw_a": ((4, 0.13, 1), None),
}

# Switches above each branch, P side summing-node switches and N side transmission gates:
# kind, the two channel nets, then the gate (NMOS, PMOS). Below the branch is the image.
BANDS = {
    "usvar_network1": {
        "b": [("nsw_small", "b_top_p", "VCMI", "P1E"), ("nsw_small", "b_top_p", "X1P", "P2E"),
              ("tg_small", "b_bottom_n", "INN", "P1L", "P1LB"), ("tg_small", "b_bottom_n", "VCMO", "P2L", "P2LB")],
        "d": [("nsw_small", "d_top_p", "VCMI", "P1E"), ("nsw_small", "d_top_p", "X1P", "P2E"),
              ("tg_small", "d_bottom_n", "VCMO", "P1L", "P1LB"), ("tg_small", "d_bottom_n", "OUTN", "P2L", "P2LB")],
        "a": [("nsw_a", "a_top_p", "VCMI", "P1E"), ("nsw_a", "a_top_p", "X1P", "P2E"),
              ("tg_a", "a_bottom_n", "VCMO", "P1L", "P1LB"), ("tg_a", "a_bottom_n", "LPN", "P2L", "P2LB")],
    },
    "usvar_network2": {
        "c": [("nsw_c", "c_top_p", "X2P", "P1E"), ("nsw_c", "c_top_p", "VCMI", "P2E"),
              ("tg_c", "c_bottom_n", "OUTP", "P1L", "P1LB"), ("tg_c", "c_bottom_n", "VCMO", "P2L", "P2LB")],
    },
}

PORTS = {
    "usvar_network1": "INP INN OUTP OUTN LPP LPN X1P X1N VCMI VCMO P1E P1L P1LB P2E P2L P2LB VDD VSS",
    "usvar_network2": "OUTP OUTN LPP LPN X2P X2N VCMI VCMO P1E P1L P1LB P2E P2L P2LB VDD VSS",
}


def image(net):
    """The partner of a differential net, or the net itself."""
    for p, n in (("P", "N"), ("_p", "_n")):
        if net.endswith(p):
            return net[: -len(p)] + n
        if net.endswith(n):
            return net[: -len(n)] + p
    return net


# Placement

def heights(total, parts, parity=None):
    """total cells in parts columns whose heights share one parity and differ by at most two."""
    if parity is None:
        parity = total % 2 if parts % 2 else 1
    low = total // parts
    if low % 2 != parity:
        low -= 1
    rest = total - parts * low
    if low < 1 or rest % 2 or rest // 2 > parts:
        raise ValueError(f"{total} cells do not fit {parts} columns of parity {parity}")
    return sorted([low + 2] * (rest // 2) + [low] * (parts - rest // 2), reverse=True)


def place(whole, fraction=None):
    """Cells of one array in grid units: x, y, half, side length (um) and offset (um) in the cell.

    Each half's cells are mirror images about a centre column, and every column is centred on
    the horizontal axis, so the two halves share their centroid. The centre column is dummies,
    so that the columns beside it face as many dummy units as the outer columns do. Where each
    half has an odd number of cells, the two fractional squares share the centre cell, side by
    side. Otherwise a fractional unit takes a cell of its own half next to the centre.
    """
    count = whole + (1 if fraction else 0)
    if count == 1:
        return [{"x": -0.5, "y": 0.0, "half": "P", "size": fraction or UNIT, "offset": 0.0},
                {"x": 0.5, "y": 0.0, "half": "N", "size": fraction or UNIT, "offset": 0.0}]
    centre = count % 2 == 1
    if centre and (whole % 2 or fraction is None):
        raise ValueError(f"{whole} whole units and {fraction} cannot share a centroid")
    per_side = (whole if centre else count) // 2
    parts = max(1, round((per_side / 4) ** 0.5))
    tall = heights(per_side, parts, 1 if centre else None)

    cells = []
    for side in (-1, 1):
        for index, height in enumerate(tall):
            for offset, half in enumerate("PN"):
                x = side * (1 + 2 * index + offset)
                for row in range(height):
                    cells.append({"x": x, "y": row - (height - 1) / 2, "half": half, "size": UNIT, "offset": 0.0})
    if centre:
        shift = fraction / 2 + 0.9
        cells += [{"x": 0.0, "y": 0.0, "half": "P", "size": fraction, "offset": -shift},
                  {"x": 0.0, "y": 0.0, "half": "N", "size": fraction, "offset": shift}]
    elif fraction:
        for half, x in (("P", -1), ("N", -2)):
            nearest = min((cell for cell in cells if cell["x"] == x), key=lambda cell: abs(cell["y"]))
            nearest["size"] = fraction
    return cells


def ring(cells):
    """Grid places of the dummy units: every free place next to a unit, corners included."""
    taken = {(cell["x"], cell["y"]) for cell in cells}
    places = set()
    for x, y in taken:
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                if (x + dx, y + dy) not in taken:
                    places.add((x + dx, y + dy))
    return sorted(places)


def centroid(cells, half):
    """Capacitance-weighted centre (um) of one half, by plate area."""
    chosen = [cell for cell in cells if cell["half"] == half]
    weight = sum(cell["size"] ** 2 for cell in chosen)
    x = sum((cell["x"] * PITCH + cell["offset"]) * cell["size"] ** 2 for cell in chosen) / weight
    y = sum(cell["y"] * PITCH * cell["size"] ** 2 for cell in chosen) / weight
    return x, y


def stacks(cells):
    """Cells that share plates: one column of one half, or a single fractional square."""
    groups = {}
    for cell in cells:
        key = (cell["x"], cell["half"]) if cell["offset"] == 0 else (cell["x"], cell["half"], cell["offset"])
        groups.setdefault(key, []).append(cell)
    return [sorted(group, key=lambda cell: cell["y"]) for group in groups.values()]


# Drawing

class NetworkDrawing(Drawing):
    """The shared drawing with its vias on the grid and a record of the Metal4 lines."""

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.columns = []

    def via(self, x, y, bottom, top):
        super().via(um(x) / 1000, um(y) / 1000, bottom, top)

    def top_via(self, x, y, bottom):
        super().top_via(um(x) / 1000, um(y) / 1000, bottom)

    def column(self, net, x, y1, y2):
        """A Metal4 line, kept for the check that no two nets' lines touch."""
        low, high = sorted((y1, y2))
        x = um(x) / 1000
        self.vwire("Metal4", x, low - 0.15, high + 0.15, 0.3)
        self.columns.append((net, x, low - 0.15, high + 0.15))

    def check_columns(self):
        for index, (net, x, low, high) in enumerate(self.columns):
            for other, x2, low2, high2 in self.columns[index + 1:]:
                if net != other and abs(x - x2) < 0.6 and low < high2 and low2 < high:
                    raise AssertionError(f"Metal4 of {net} and {other} meet at x = {x:.2f}")


class Network:
    """One network: its arrays in a row about y = 0, a switch band above and below, tracks between."""

    def __init__(self, layout, name):
        self.name = name
        self.drawing = NetworkDrawing(layout, name)
        self.exits = {1: [], -1: []}      # (net, x, y) Metal4 ends to reach each side's tracks
        self.drops = {1: [], -1: []}
        self.spans = {}                   # array name: (left, right) of its dummy ring's Metal5
        self.vss_taps = []

    # capacitor arrays

    def arrays(self):
        x = 0.0
        edge = 0.0
        for name, whole, fraction, p_nets, n_nets in ARRAYS[self.name]:
            cells = place(whole, fraction)
            dummies = ring(cells)
            low = min(place_x for place_x, _ in dummies)
            high = max(place_x for place_x, _ in dummies)
            centre = um(x - low * PITCH + UNIT / 2 + 0.6) / 1000
            self.array(centre, cells, dummies, {"P": p_nets, "N": n_nets})
            left = centre + low * PITCH - UNIT / 2 - 0.6
            right = centre + high * PITCH + UNIT / 2 + 0.6
            self.spans[name] = (left, right)
            top = max(place_y for _, place_y in dummies)
            edge = max(edge, top * PITCH + UNIT / 2 + 0.6)
            x = right + 4.0
        self.edge = edge

    def array(self, centre, cells, dummies, nets):
        cell = self.drawing
        for stack in stacks(cells):
            half = stack[0]["half"]
            top_net, bottom_net = nets[half]
            side = 1 if half == "P" else -1
            x = um(centre + stack[0]["x"] * PITCH + stack[0]["offset"]) / 1000
            footprint = max(part["size"] for part in stack) / 2
            ys = [part["y"] * PITCH for part in stack]
            for part, y in zip(stack, ys):
                size = part["size"]
                cell.pcell("cmim", x - size / 2, y - size / 2, w=f"{size:.3f}u", l=f"{size:.3f}u")

            # bottom plates joined on Metal5, reaching 1.2 um past the units at the bottom plate's exit
            low, high = ys[0] - footprint - 0.6, ys[-1] + footprint + 0.6
            if side > 0:
                low -= 0.6
            else:
                high += 0.6
            cell.box("Metal5", x - footprint - 0.6, low, x + footprint + 0.6, high)
            bottom_y = low + 0.4 if side > 0 else high - 0.4
            cell.via(x, bottom_y, "Metal4", "Metal5")
            self.exits[-side].append((bottom_net, x, bottom_y))

            # top plates joined on TopMetal1
            for lower, upper, below, above in zip(stack, stack[1:], ys, ys[1:]):
                cell.box("TopMetal1", x - 1.5, below + lower["size"] / 2 - 1.0, x + 1.5, above - upper["size"] / 2 + 1.0)
            end = stack[-1] if side > 0 else stack[0]
            end_y = end["y"] * PITCH
            plate = end_y + side * (end["size"] / 2 - 1.0)
            via_y = end_y + side * (footprint + 1.25)
            cell.box("TopMetal1", x - 0.82, plate, x + 0.82, via_y)
            cell.top_via(x, via_y, "Metal4")
            self.exits[side].append((top_net, x, via_y))

        # dummy ring, both plates on VSS
        taken = set(dummies)
        for place_x, place_y in dummies:
            x, y = centre + place_x * PITCH, place_y * PITCH
            cell.pcell("cmim", x - UNIT / 2, y - UNIT / 2, w=f"{UNIT}u", l=f"{UNIT}u")
            cell.box("Metal5", x - UNIT / 2 - 0.6, y - UNIT / 2 - 0.6, x + UNIT / 2 + 0.6, y + UNIT / 2 + 0.6)
            for dx, dy in ((1, 0), (0, 1)):
                if (place_x + dx, place_y + dy) not in taken:
                    continue
                mid_x, mid_y = x + dx * PITCH / 2, y + dy * PITCH / 2
                half_x = PITCH / 2 if dx else 2.0
                half_y = PITCH / 2 if dy else 2.0
                cell.box("Metal5", mid_x - half_x, mid_y - half_y, mid_x + half_x, mid_y + half_y)
                cell.box("TopMetal1", mid_x - half_x + (2.0 if dx else 0), mid_y - half_y + (2.0 if dy else 0),
                         mid_x + half_x - (2.0 if dx else 0), mid_y + half_y - (2.0 if dy else 0))
                cell.top_via(mid_x, mid_y, "Metal5")
        outer = (min(place_x for place_x, _ in dummies), max(place_x for place_x, _ in dummies))
        for place_x, place_y in [place for place in dummies if place[0] in outer]:
            outward = -1 if place_x < 0 else 1
            x = centre + place_x * PITCH + outward * (UNIT / 2 + 0.6)
            self.vss_taps.append((x, place_y * PITCH, outward))

    # substrate ties

    def ties(self):
        """A ptap strip between and beside the arrays, joined to each ring's Metal5."""
        cell = self.drawing
        lefts = [left for left, _ in self.spans.values()]
        rights = [right for _, right in self.spans.values()]
        strips = sorted({round(left - 2.5, 3) for left in lefts} | {round(right + 1.5, 3) for right in rights})
        merged = []
        for x in strips:
            if merged and x - merged[-1] < 3.0:
                merged[-1] = (merged[-1] + x) / 2
            else:
                merged.append(x)
        self.strips = merged
        for side in (1, -1):
            cell.hwire("Metal3", merged[0] + 0.3, merged[-1] + 0.7, side * self.levels["VSS"], 0.4)
        length = 2 * self.band_inner - 1.0
        for x in merged:
            cell.pcell("ptap1", x, -length / 2, w="1u", l=f"{length:.3f}u")
            for side in (1, -1):
                cell.via(x + 0.5, side * self.levels["VSS"], "Metal1", "Metal3")
            for side in (1, -1):
                cell.box("Metal1", x + 0.16, side * (self.band_inner - 1.0), x + 0.84, side * (self.band_inner + 0.5))
        for x, y, outward in self.vss_taps:
            strip = min(merged, key=lambda s: abs(s + 0.5 - x))
            cell.box("Metal5", x, y - 1.0, strip + 0.5, y + 1.0)
            cell.via(strip + 0.5, y, "Metal1", "Metal5")

    # switch bands

    def layout_tracks(self):
        """Track levels of each side, nearest first: the summing nodes and top plates, a VSS shield,
        the driven plates, and past the band the nets and clocks that the switches take.

        The shield keeps each summing node off the driven nets that run beside it for the whole
        width, such as X1P and OUTN, whose coupling would take charge from the integrating cap.
        """
        bands = BANDS[self.name]
        plates = []
        for net, _, _ in self.exits[1]:
            if net not in plates:
                plates.append(net)
        quiet = [net for net in plates if net.startswith("X")] + [net for net in plates if "_top_" in net]
        driven = [net for net in plates if net not in quiet]
        inner_nets = quiet + ["VSS"] + driven
        outer_nets = []
        for switches in bands.values():
            for switch in switches:
                for net in switch[1:3]:
                    if net not in inner_nets and net not in outer_nets:
                        outer_nets.append(net)
        clocks = ["P1E", "P2E", "P1L", "P2L", "P1LB", "P2LB"]
        outer_nets += clocks + ["VDD"]
        self.inner_nets = inner_nets
        self.outer_nets = outer_nets
        start = self.edge + 1.5
        self.levels = {net: start + index * TRACK for index, net in enumerate(inner_nets)}
        self.band_inner = start + len(inner_nets) * TRACK + 0.5

    def switch_bands(self):
        cell = self.drawing
        tallest = max(device[0][0] / device[0][2] for device in SWITCHES.values())
        ptap_inner = self.band_inner
        devices_at = ptap_inner + 2.0
        ptap_outer = devices_at + tallest + 1.6
        outer_start = ptap_outer + 2.0
        for index, net in enumerate(self.outer_nets):
            self.levels[net] = outer_start + index * TRACK
        left, right = self.strips[0] - 1.0, self.strips[-1] + 2.0
        self.left = left

        for side in (1, -1):
            def Y(distance):
                return side * distance

            def net_of(net):
                return net if side > 0 else image(net)

            # tie rows, joined at both ends
            for distance in (ptap_inner, ptap_outer):
                bottom = distance if side > 0 else distance + 1.0
                cell.pcell("ptap1", left + 1.5, Y(bottom), w=f"{right - left - 3.0:.3f}u", l="1u")
            for x in (left + 1.25, right - 1.25):
                cell.box("Metal1", x - 0.75, Y(ptap_inner + 0.5), x + 0.75, Y(ptap_outer + 0.5))
            if side > 0:
                cell.label("Metal1", left + 1.25, Y((ptap_inner + ptap_outer) / 2 + 0.5), "VSS")

            # switches above each branch, from the branch's left end
            exits = [x for _, x, _ in self.exits[side]]
            for branch, switches in BANDS[self.name].items():
                x = self.spans[branch][0] + 2.0
                for switch in switches:
                    kind, near, far, *gates = switch
                    nets = [net_of(near), net_of(far)]
                    x = self.switch(side, x, devices_at, kind, nets, gates, exits) + 2.5

    def drop(self, side, net, x, y):
        self.drops[side].append((net, x, y))

    def switch(self, side, x, base, kind, nets, gates, exits):
        """One summing-node switch or transmission gate from x; gives its right end."""
        cell = self.drawing

        def Y(distance):
            return side * distance

        nmos, pmos = SWITCHES[kind]
        devices = [("nmos", nmos, gates[0])] + ([("pmos", pmos, gates[1])] if pmos else [])
        width = {name: spec[2] * (spec[1] + 0.38) + 0.3 for name, spec, _ in devices}
        low = min(spec[0] / spec[2] for _, spec, _ in devices)
        levels = (base + max(0.2, 0.25 * low), base + max(0.8, 0.75 * low))
        inward = [(net if side > 0 else image(net)) in self.inner_nets for net in nets]
        span = 1.6 + sum(width.values()) + (1.5 + 0.8 + 1.0 if pmos else 0)

        # drops to the plate tracks clear of the plate exits beneath
        def blocked(start):
            ends = [start, start + span]
            return any(inward[i] and abs(ends[i] - exit_x) < 1.0 for i in (0, 1) for exit_x in exits)

        while blocked(x):
            x += 0.5
        drops = [x]
        place = x + 0.8
        strips = {0: [], 1: []}
        for name, (w, l, ng), gate in devices:
            finger = w / ng
            bottom = base if side > 0 else base + finger
            if name == "pmos":
                place += 1.5
            cell.pcell(name, place, Y(bottom), w=f"{w}u", l=f"{l}u", ng=str(ng))
            pitch = l + 0.38
            for index in range(ng + 1):
                strips[index % 2].append(place + 0.15 + index * pitch)
            centres = [place + 0.34 + l / 2 + index * pitch for index in range(ng)]
            top = base + finger
            for gx in centres:
                cell.box("GatPoly", gx - l / 2, Y(top), gx + l / 2, Y(top + 0.3))
                cell.box("Cont", gx - 0.08, Y(top + 0.37), gx + 0.08, Y(top + 0.53))
            cell.box("GatPoly", centres[0] - l / 2 - 0.1, Y(top + 0.3), centres[-1] + l / 2 + 0.1, Y(top + 0.6))
            cell.box("Metal1", centres[0] - 0.155, Y(top + 0.295), centres[-1] + 0.155, Y(top + 0.605))
            middle = (centres[0] + centres[-1]) / 2
            cell.via(middle, Y(top + 0.45), "Metal1", "Metal4")
            self.drop(side, gate, middle, Y(top + 0.45))
            place += width[name]
            if name == "pmos":
                tap = place + 0.8
                cell.pcell("ntap1", tap, Y(bottom), w="1u", l=f"{finger:.3f}u")
                cell.box("NWell", place - width[name] - 0.31, Y(base - 0.31), tap + 1.31, Y(base + finger + 0.31))
                cell.via(tap + 0.5, Y(base + finger - 0.5), "Metal1", "Metal4")
                self.drop(side, "VDD", tap + 0.5, Y(base + finger - 0.5))
                place = tap + 1.0
        drops.append(place + 0.8)
        assert abs(drops[1] - x - span) < 1e-6, "switch width"

        # channel lines on Metal2, the near net from the left drop and the far net to the right one
        for terminal in (0, 1):
            xs = strips[terminal] + [drops[terminal]]
            cell.hwire("Metal2", min(xs) - 0.145, max(xs) + 0.145, Y(levels[terminal]), 0.29)
            for strip in strips[terminal]:
                cell.via(strip, Y(levels[terminal]), "Metal1", "Metal2")
            cell.via(drops[terminal], Y(levels[terminal]), "Metal2", "Metal4")
            self.drop(side, nets[terminal], drops[terminal], Y(levels[terminal]))
        return drops[1] + 0.3

    # tracks

    def tracks(self):
        cell = self.drawing
        both = set(net for net, _, _ in self.drops[1] + self.exits[1]) & \
            set(net for net, _, _ in self.drops[-1] + self.exits[-1])
        both = [net for net in self.outer_nets if net in both]
        edge_x = {net: self.left - 1.5 - index * TRACK for index, net in enumerate(both)}

        reach = {}
        for side in (1, -1):
            for net, x, y in self.exits[side] + self.drops[side]:
                track = net if side > 0 else image(net)
                reach.setdefault(track, []).append(x)
        for net in both:
            reach[net].append(edge_x[net])
        for side in (1, -1):
            for net, x, y in self.exits[side] + self.drops[side]:
                track = net if side > 0 else image(net)
                level = side * self.levels[track]
                self.drawing.column(net, x, y, level)
                cell.via(x, level, "Metal3", "Metal4")
            done = set()
            for net, _, _ in self.exits[side] + self.drops[side]:
                track = net if side > 0 else image(net)
                if net in done:
                    continue
                done.add(net)
                xs = reach[track]
                cell.hwire("Metal3", min(xs) - 0.3, max(xs) + 0.3, side * self.levels[track], 0.4)
        for net in both:
            x = edge_x[net]
            cell.via(x, self.levels[net], "Metal3", "Metal4")
            cell.via(x, -self.levels[net], "Metal3", "Metal4")
            self.drawing.column(net, x, -self.levels[net], self.levels[net])
        self.drawing.check_columns()

        # ports on their tracks
        for port in PORTS[self.name].split():
            if port == "VSS":
                continue
            for side in (1, -1):
                nets = {net for net, _, _ in self.exits[side] + self.drops[side]}
                if port in nets:
                    track = port if side > 0 else image(port)
                    xs = reach[track]
                    cell.label("Metal3", min(xs), side * self.levels[track], port)
                    break
            else:
                raise AssertionError(f"{port} is on no track")


def network(layout, name):
    drawn = Network(layout, name)
    drawn.arrays()
    drawn.layout_tracks()
    drawn.ties()
    drawn.switch_bands()
    drawn.tracks()
    return drawn.drawing


def main():
    os.makedirs(OUT, exist_ok=True)
    for name in ARRAYS:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        drawing = network(layout, name)
        layout.write(os.path.join(OUT, drawing.cell.name + ".gds"))


if __name__ == "__main__":
    main()
