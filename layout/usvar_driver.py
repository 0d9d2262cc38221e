# Usvar phase driver layout: usvar_driver from the SG13_dev PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, region_of, um, vss_fill  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", "build/layout")

# inverter columns as in the schematic: gate net, drain net, NMOS and PMOS widths, length (um)
INVERTERS = {
    "in": ("PH", "in_b", 0.5, 1, 0.13),
    "buf": ("in_b", "phase", 1, 2, 0.13),
    "e1": ("phase", "early_b", 0.5, 1, 0.13),
    "e2": ("early_b", "EARLY", 2, 4, 0.13),
    "d1": ("phase", "delay1", 0.5, 1, 1),
    "d2": ("delay1", "delay2", 0.5, 1, 1),
    "l1": ("delay2", "late1", 0.5, 1, 0.13),
    "l2": ("late1", "late2", 0.5, 1, 0.13),
    "l3": ("late2", "late3", 1, 2, 0.13),
    "l4": ("late3", "LATE", 1.5, 3, 0.13),
    "l5": ("pass", "LATEB", 2, 4, 0.13),
}
PASS = (1, 2, 0.13)
DELAY_CAP = 6.5

# Metal2 tracks between the rows, one per net, bottom up
TRACKS = ["PH", "in_b", "phase", "early_b", "EARLY", "delay1", "delay2",
          "late1", "late2", "late3", "LATE", "pass", "LATEB"]
PORTS = ("PH", "EARLY", "LATE", "LATEB")

Y_NMOS = 2.0
Y_TRACK = 4.6
PITCH = 0.55
Y_PMOS = Y_TRACK + PITCH * (len(TRACKS) - 1) + 0.8
Y_NTAP = Y_PMOS + 4.8
GAP = 1.0


def track(net):
    return Y_TRACK + PITCH * TRACKS.index(net)


def driver(layout):
    """Inverter columns left to right along the chain, NMOS over a ptap row, PMOS under an ntap row."""
    cell = Drawing(layout, "usvar_driver")
    taps = {}

    def tap(net, x):
        taps.setdefault(net, []).append(x)

    def gate_to_track(x, net):
        """Poly contact left of a column's gate, on its input net's track."""
        y = track(net)
        cell.box("GatPoly", x, y - 0.15, x + 0.45, y + 0.15)
        cell.poly_contact(x + 0.15, y)
        cell.via(x + 0.15, y, "Metal1", "Metal2")
        tap(net, x + 0.15)

    # Each column's NMOS and PMOS share one poly gate across the channel and one Metal1
    # drain strap. Sources drop to the rails.
    x = 0.0
    columns = {}
    for name, (gate, drain, wn, wp, length) in INVERTERS.items():
        # the pass gate's column before the last inverter, with room for its rail straps
        if name == "l5":
            x += GAP
            columns["pass"] = x
            x += length + 0.68 + 2 * GAP
        columns[name] = x
        source, output = x + 0.15, x + length + 0.53
        cell.pcell("nmos", x, Y_NMOS, w=f"{wn}u", l=f"{length}u", ng="1")
        cell.pcell("pmos", x, Y_PMOS, w=f"{wp}u", l=f"{length}u", ng="1")
        cell.box("GatPoly", x + 0.34, Y_NMOS + wn, x + 0.34 + length, Y_PMOS)
        cell.vwire("Metal1", source, 0.5, Y_NMOS + 0.1, 0.16)
        cell.vwire("Metal1", source, Y_PMOS + wp - 0.1, Y_NTAP + 0.5, 0.16)
        cell.vwire("Metal1", output, Y_NMOS + 0.1, Y_PMOS + 0.1, 0.16)
        cell.via(output, track(drain), "Metal1", "Metal2")
        tap(drain, output)
        gate_to_track(x, gate)
        x += length + 0.68 + GAP
    right = x - GAP

    # Pass gate standing in for one inverter delay: both devices from late2 to pass, the
    # NMOS gate on VDD and the PMOS gate on VSS. Each gate leaves sideways on poly to a
    # strap of its own rail, clear of the two drain straps.
    wn, wp, length = PASS
    x = columns["pass"]
    cell.pcell("nmos", x, Y_NMOS, w=f"{wn}u", l=f"{length}u", ng="1")
    cell.pcell("pmos", x, Y_PMOS, w=f"{wp}u", l=f"{length}u", ng="1")
    for strip, net in ((x + 0.15, "late2"), (x + length + 0.53, "pass")):
        cell.vwire("Metal1", strip, Y_NMOS + 0.1, Y_PMOS + 0.1, 0.16)
        cell.via(strip, track(net), "Metal1", "Metal2")
        tap(net, strip)
    gate = x + 0.34 + length / 2
    low, high = x - 0.6, x + length + 0.68 + 0.6
    y = Y_NMOS + wn + 0.45
    cell.box("GatPoly", x + 0.34, Y_NMOS + wn, x + 0.34 + length, y + 0.15)
    cell.box("GatPoly", low, y - 0.15, gate + length / 2, y + 0.15)
    cell.poly_contact(low, y)
    cell.vwire("Metal1", low, y, Y_NTAP + 0.5, 0.16)
    y = Y_PMOS - 0.45
    cell.box("GatPoly", x + 0.34, y - 0.15, x + 0.34 + length, Y_PMOS)
    cell.box("GatPoly", gate - length / 2, y - 0.15, high, y + 0.15)
    cell.poly_contact(high, y)
    cell.vwire("Metal1", high, 0.5, y, 0.16)

    # Delay caps below the ptap row, top plate on the delay node and bottom plate on VSS.
    # The top plate leaves on a TopMetal1 tab at its upper right corner and climbs on Metal4
    # to its track, and the bottom plate reaches the ptap row on Metal5 at its upper left.
    y_cap = -4.0 - DELAY_CAP
    for index, net in enumerate(("delay1", "delay2")):
        left = columns["d1"] - 2.0 + index * (DELAY_CAP + 2.0)
        cell.pcell("cmim", left, y_cap, w=f"{DELAY_CAP}u", l=f"{DELAY_CAP}u")
        cell.box("Metal5", left, y_cap + DELAY_CAP, left + 3.0, 0.7)
        for offset in (0.5, 1.5, 2.5):
            cell.via(left + offset, 0.5, "Metal1", "Metal5")
        tab = left + DELAY_CAP - 1.5
        cell.box("TopMetal1", tab - 1.0, y_cap + DELAY_CAP - 0.13, tab + 1.0, y_cap + DELAY_CAP + 2.9)
        cell.pcell("via_stack", tab, y_cap + DELAY_CAP + 2.0, b_layer="Metal4", t_layer="TopMetal1",
                   vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)
        cell.vwire("Metal4", tab, y_cap + DELAY_CAP + 1.855, track(net) + 0.145, 0.29)
        cell.via(tab, track(net), "Metal2", "Metal4")
        tap(net, tab)

    # tracks, from their first tap to their last; the ports run out to the cell's edge
    for net, xs in taps.items():
        ends = [min(xs), max(xs)]
        if net == "PH":
            ends[0] = -1.0
        elif net in PORTS:
            ends[1] = right + 1.0
        cell.hwire("Metal2", ends[0] - 0.145, ends[1] + 0.145, track(net), 0.2)
        if net in PORTS:
            cell.label("Metal2", ends[0] if net == "PH" else ends[1], track(net), net, size=0.2)

    # rails
    cell.pcell("ptap1", -1.0, 0.0, w=f"{right + 2.0:g}u", l="1u")
    cell.pcell("ntap1", -1.0, Y_NTAP, w=f"{right + 2.0:g}u", l="1u")
    cell.box("NWell", -1.31, Y_PMOS - 0.6, right + 1.31, Y_NTAP + 1.24)
    cell.label("Metal1", right / 2, 0.5, "VSS")
    cell.label("Metal1", right / 2, Y_NTAP + 0.5, "VDD")

    # VSS fill below the ptap row, around and under the delay caps (their bottom plates are
    # VSS), tied onto the row from Metal2 up
    below = db.Region(db.Box(um(-1.0), um(y_cap - 0.4), um(right + 1.0), um(-0.5)))
    over = db.Region(db.Box(um(-1.0), um(y_cap - 0.4), um(right + 1.0), um(1.0)))
    areas = {"Activ": below, "GatPoly": below, "Metal1": below, "Metal2": over, "Metal3": over, "Metal4": over}
    ties = region_of(cell, "Metal1") & db.Region(db.Box(um(-1.0), 0, um(right + 1.0), um(1.0)))
    vss_fill(cell, areas, list(areas), {"Metal1": ties})
    return cell


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    drawing = driver(layout)
    layout.write(os.path.join(OUT, drawing.cell.name + ".gds"))


main()
