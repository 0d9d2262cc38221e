import importlib.util
from collections import Counter

import pytest

from conftest import ROOT
from usvar.design.netlist import mim_units, subcircuits

SPEC = importlib.util.spec_from_file_location("usvar_networks", ROOT / "layout" / "usvar_networks.py")
networks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(networks)

ARRAYS = [(cell, *array) for cell, arrays in networks.ARRAYS.items() for array in arrays]
NAMES = [f"{cell}-{array[0]}" for cell, *array in ARRAYS]


def schematic(cell):
    return subcircuits((ROOT / "circuits" / f"{cell}.spice").read_text())


@pytest.mark.parametrize("cell, name, whole, fraction, p_nets, n_nets", ARRAYS, ids=NAMES)
def test_both_halves_share_one_centroid(cell, name, whole, fraction, p_nets, n_nets):
    cells = networks.place(whole, fraction)

    # the grid places, each counted once, share the centroid exactly
    places = [{**part, "size": networks.UNIT, "offset": 0.0} for part in cells]
    for axis in (0, 1):
        assert networks.centroid(places, "P")[axis] == pytest.approx(networks.centroid(places, "N")[axis], abs=1e-9)

    # the fractional squares leave each half's centroid at most 1% of a pitch off
    p, n = networks.centroid(cells, "P"), networks.centroid(cells, "N")
    assert abs(p[0] - n[0]) < 0.01 * networks.PITCH
    assert abs(p[1] - n[1]) < 0.01 * networks.PITCH


@pytest.mark.parametrize("cell, name, whole, fraction, p_nets, n_nets", ARRAYS, ids=NAMES)
def test_every_unit_is_the_schematics(cell, name, whole, fraction, p_nets, n_nets):
    units = mim_units(schematic(cell), cell)
    cells = networks.place(whole, fraction)
    for half, (top, bottom) in (("P", p_nets), ("N", n_nets)):
        drawn = Counter(round(part["size"], 3) for part in cells if part["half"] == half)
        wanted = Counter(round(w, 3) for w, l in units[(top.lower(), bottom.lower())])
        assert drawn == wanted, f"{cell} {name} {half}"


def test_every_unit_of_the_schematics_is_drawn():
    for cell, arrays in networks.ARRAYS.items():
        drawn = {(net.lower(), bottom.lower()) for *_, p_nets, n_nets in arrays for net, bottom in (p_nets, n_nets)}
        assert set(mim_units(schematic(cell), cell)) == drawn


@pytest.mark.parametrize("cell, name, whole, fraction, p_nets, n_nets", ARRAYS, ids=NAMES)
def test_the_dummy_ring_closes_round_the_array_in_one_piece(cell, name, whole, fraction, p_nets, n_nets):
    cells = networks.place(whole, fraction)
    taken = {(part["x"], part["y"]) for part in cells}
    dummies = set(networks.ring(cells))
    assert not taken & dummies
    for x, y in taken:
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                assert (x + dx, y + dy) in taken | dummies

    # one piece through side neighbours, so that every dummy's plates reach VSS
    start = min(dummies)
    reached, frontier = {start}, [start]
    while frontier:
        x, y = frontier.pop()
        for step in ((x + 1, y), (x - 1, y), (x, y + 1), (x, y - 1)):
            if step in dummies and step not in reached:
                reached.add(step)
                frontier.append(step)
    assert reached == dummies


def test_columns_keep_one_half_each():
    for stack in networks.stacks(networks.place(86, 4.845)):
        assert len({part["half"] for part in stack}) == 1
        assert len({part["x"] for part in stack}) == 1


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


@pytest.mark.parametrize("cell", list(networks.BANDS))
def test_the_bands_hold_the_schematics_switches(cell):
    drawn = Counter()
    for switches in networks.BANDS[cell].values():
        for kind, near, far, *gates in switches:
            drawn[(kind, frozenset((near.lower(), far.lower())), tuple(gate.lower() for gate in gates))] += 1
            image = frozenset((networks.image(near).lower(), networks.image(far).lower()))
            drawn[(kind, image, tuple(gate.lower() for gate in gates))] += 1
    assert drawn == schematic_switches(cell)


def test_switch_sizes_are_the_schematics():
    for cell in networks.BANDS:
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


@pytest.mark.parametrize("net, partner", [("X2P", "X2N"), ("c_top_p", "c_top_n"), ("INN", "INP"),
                                          ("LPP", "LPN"), ("VCMO", "VCMO"), ("P1LB", "P1LB")])
def test_image_exchanges_the_halves(net, partner):
    assert networks.image(net) == partner
    assert networks.image(partner) == net


def test_column_heights_share_a_parity():
    assert networks.heights(43, 3, 1) == [15, 15, 13]
    assert networks.heights(14, 2) == [7, 7]
    with pytest.raises(ValueError):
        networks.heights(43, 2, 1)
