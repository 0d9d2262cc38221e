import importlib.util
from collections import Counter

import pytest

from conftest import ROOT
from usvar.design.netlist import mim_units, subcircuits

SPEC = importlib.util.spec_from_file_location("usvar_networks", ROOT / "layout" / "usvar_networks.py")
networks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(networks)

CELLS = list(networks.COLUMNS)
ARRAYS = [(cell, array) for cell in CELLS for array in sorted({part["array"] for part in networks.place(cell)[0]})]
NAMES = [f"{cell}-{array}" for cell, array in ARRAYS]


def schematic(cell):
    return subcircuits((ROOT / "circuits" / f"{cell}.spice").read_text())


def mim_boxes(cell):
    cells, spares = networks.place(cell)
    return cells, spares, networks.dummies(cells, spares)


@pytest.mark.parametrize("cell, array", ARRAYS, ids=NAMES)
def test_each_half_is_the_others_mirror_image(cell, array):
    cells = [part for part in networks.place(cell)[0] if part["array"] == array]
    drawn = Counter((part["half"], part["x"], part["y"], round(part["size"], 3)) for part in cells)
    mirrored = Counter(("N" if half == "P" else "P", -x, y, size) for half, x, y, size in drawn)
    assert drawn == mirrored


@pytest.mark.parametrize("cell, array", ARRAYS, ids=NAMES)
def test_both_halves_share_one_centroid(cell, array):
    cells = networks.place(cell)[0]
    p, n = networks.centroid(cells, array, "P"), networks.centroid(cells, array, "N")
    assert abs(p[0] - n[0]) < 0.01 * networks.PITCH
    assert abs(p[1] - n[1]) < 0.01 * networks.PITCH
    # on the axis itself, to the drawing grid
    assert abs(p[0]) < 0.005


def test_the_column_offset_cancels_the_moment():
    # two units at 1 pitch on the left against one at 2 on the right balance at no offset
    assert networks.column_offset((2, 1), (-1, 1), 0, 0.0) == pytest.approx(0.0)
    # one unit each side balances only where the columns meet on the axis
    assert networks.column_offset((1, 3), (-1, 1), 1, 0.0) == pytest.approx(-2.5)
    with pytest.raises(ZeroDivisionError):
        networks.column_offset((1, 1), (-1, 1), 0, 0.0)


@pytest.mark.parametrize("cell, array", ARRAYS, ids=NAMES)
def test_every_unit_is_the_schematics(cell, array):
    units = mim_units(schematic(cell), cell)
    cells = networks.place(cell)[0]
    nets = networks.nets_of(cell)
    for half in "PN":
        top, bottom = nets[(array, half)]
        drawn = Counter(round(part["size"], 3) for part in cells if part["array"] == array and part["half"] == half)
        wanted = Counter(round(w, 3) for w, l in units[(top.lower(), bottom.lower())])
        assert drawn == wanted, f"{cell} {array} {half}"


def test_every_unit_of_the_schematics_is_drawn():
    for cell in CELLS:
        drawn = {(top.lower(), bottom.lower()) for top, bottom in networks.nets_of(cell).values()}
        assert set(mim_units(schematic(cell), cell)) == drawn


def test_columns_keep_one_half_and_one_place():
    for cell in CELLS:
        groups = {}
        for part in networks.place(cell)[0]:
            groups.setdefault(part["column"], []).append(part)
        for parts in groups.values():
            assert len({part["half"] for part in parts}) == 1
            assert len({part["x"] for part in parts}) == 1


@pytest.mark.parametrize("cell", CELLS)
def test_no_two_mims_come_closer_than_the_kit_allows(cell):
    cells, spares, dummies = mim_boxes(cell)
    boxes = [networks.cell_box(part) for part in cells] + spares + dummies
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            assert not networks.overlaps(first, second, 0.6 - 1e-6), (first, second)
    for found in dummies:
        assert min(found[2] - found[0], found[3] - found[1]) >= 1.14


@pytest.mark.parametrize("cell", CELLS)
def test_every_live_unit_faces_a_mim_at_one_gap(cell):
    """Each side of a whole unit sees a MIM edge exactly GAP away along its whole length,
    except where it faces the slot of a fractional square, which stands back in it."""
    cells, spares, dummies = mim_boxes(cell)
    fractions = [networks.cell_box(part, slot="slot" in part) for part in cells if part["size"] != networks.UNIT]
    others = [networks.cell_box(part) for part in cells] + spares + dummies
    for part in cells:
        if part["size"] != networks.UNIT:
            continue
        own = networks.cell_box(part)
        for side in networks.SIDES:
            strip = networks.side_box(own, side, 0.01)
            # a fractional square closer than two gaps and the narrowest MIM leaves no room for a dummy
            reach = networks.side_box(own, side, networks.GAP + 1.14)
            if any(networks.overlaps(networks.zone_box(own, side), fraction) or networks.overlaps(reach, fraction)
                   for fraction in fractions):
                continue
            facing = [other for other in others if other != own and networks.overlaps(strip, other)]
            assert facing, f"{cell}: unit at ({part['x']}, {part['y']}) has nothing at GAP on its {side}"
            gap = [other for other in others if other != own and networks.overlaps(networks.zone_box(own, side), other)
                   and not networks.overlaps(strip, other)]
            assert not gap, f"{cell}: unit at ({part['x']}, {part['y']}) has a MIM inside its {side} gap"


def test_dummies_are_narrow_and_take_a_small_share_of_the_mim():
    for cell in CELLS:
        cells, spares, dummies = mim_boxes(cell)
        live = sum(part["size"] ** 2 for part in cells)
        dummy = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in spares + dummies)
        assert dummy < 0.15 * live, cell
        for x1, y1, x2, y2 in dummies:
            assert min(x2 - x1, y2 - y1) < networks.UNIT / 2


def test_a_lone_unit_gets_a_full_ring():
    cell = {"array": "t", "half": "P", "column": ("t", 0, "P"), "x": 0.0, "y": 0.0, "size": networks.UNIT}
    dummies = networks.dummies([cell], [])
    assert len(dummies) == 8
    corners = [found for found in dummies if found[2] - found[0] == pytest.approx(networks.RING)
               and found[3] - found[1] == pytest.approx(networks.RING)]
    assert len(corners) == 4


def test_facing_units_share_one_dummy_or_none():
    def pair(distance):
        return [{"array": "t", "half": half, "column": ("t", 0, half), "x": sign * distance / 2, "y": 0.0,
                 "size": networks.UNIT} for half, sign in (("P", -1), ("N", 1))]

    # 10 um between their edges leaves 3.2 um between the two gaps
    edge = networks.UNIT + 10.0
    shared = [found for found in networks.dummies(pair(edge), []) if found[0] < 0 < found[2]
              and found[3] - found[1] == pytest.approx(networks.UNIT)]
    assert len(shared) == 1
    assert shared[0][2] - shared[0][0] == pytest.approx(10.0 - 2 * networks.GAP)
    # 7 um leaves no room for the kit's narrowest MIM
    between = [found for found in networks.dummies(pair(networks.UNIT + 7.0), []) if found[0] < 0 < found[2]
               and found[3] - found[1] == pytest.approx(networks.UNIT)]
    assert between == []


def schematic_switches(cell):
    """Each switch instance of the schematic as (kind, channel nets, gates)."""
    found = Counter()
    for fields in schematic(cell)[cell].lines:
        model = fields[-1]
        kind = model.removeprefix(f"{cell}_")
        if kind in networks.SWITCHES:
            nets = fields[1:-1]
            gates = nets[2:4] if networks.SWITCHES[kind][1] else nets[2:3]
            found[(kind, frozenset(nets[:2]), tuple(gates))] += 1
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_the_bands_hold_the_schematics_switches(cell):
    drawn = Counter()
    for switches in networks.BANDS[cell].values():
        for kind, near, far, *gates in switches:
            drawn[(kind, frozenset((near.lower(), far.lower())), tuple(gate.lower() for gate in gates))] += 1
            image = frozenset((networks.image(near).lower(), networks.image(far).lower()))
            drawn[(kind, image, tuple(gate.lower() for gate in gates))] += 1
    assert drawn == schematic_switches(cell)


def test_switch_sizes_are_the_schematics():
    for cell in CELLS:
        cells = schematic(cell)
        for kind, devices in networks.SWITCHES.items():
            name = f"{cell}_{kind}"
            if name not in cells:
                continue
            sizes = []
            for fields in cells[name].lines:
                parameters = dict(field.split("=") for field in fields if "=" in field)
                sizes.append((float(parameters["w"].rstrip("u")), float(parameters["l"].rstrip("u")),
                              int(parameters.get("ng", "1"))))
            assert sizes == [device for device in devices if device], name


def test_ports_are_the_schematics():
    for cell, ports in networks.PORTS.items():
        assert [port.lower() for port in ports.split()] == schematic(cell)[cell].ports


@pytest.mark.parametrize("cell", CELLS)
def test_every_net_of_the_bands_has_a_track(cell):
    tracks = set()
    for side in ("top", "bottom"):
        for entry in networks.TRACKS[cell][side] + networks.TRACKS[cell][side + "_outer"]:
            tracks.update(entry if isinstance(entry, tuple) else (entry,))
        for kind, near, far, *gates in networks.BANDS[cell][side]:
            assert {near, far, *gates} <= tracks, (side, near, far, gates)


@pytest.mark.parametrize("cell", CELLS)
def test_no_clock_track_lies_beside_a_reference(cell):
    clocks = {"P1E", "P1L", "P1LB", "P2E", "P2L", "P2LB"}
    for side in ("top", "bottom"):
        outer = networks.TRACKS[cell][side + "_outer"]
        for index, net in enumerate(outer):
            if net in ("VCMO", "VCMI"):
                neighbours = outer[max(0, index - 1):index] + outer[index + 1:index + 2]
                assert not clocks & set(neighbours), (side, net, neighbours)


@pytest.mark.parametrize("net, partner", [("X2P", "X2N"), ("c_top_p", "c_top_n"), ("INN", "INP"),
                                          ("LPP", "LPN"), ("VCMO", "VCMO"), ("P1LB", "P1LB")])
def test_image_exchanges_the_halves(net, partner):
    assert networks.image(net) == partner
    assert networks.image(partner) == net
