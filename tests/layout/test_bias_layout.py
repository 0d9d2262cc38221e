import importlib.util
import shutil
import subprocess
from collections import defaultdict

import klayout.db as db
import pytest

from conftest import ROOT
from usvar.design.netlist import subcircuits, value

SPEC = importlib.util.spec_from_file_location("usvar_bias", ROOT / "layout" / "usvar_bias.py")
bias = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias)


def draw(module, monkeypatch):
    fingers = []
    device = module.Bias.device

    def stand_in(self, name, x, y, **params):
        cell = self.layout.create_cell(name)
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(module.um(x), module.um(y))))
        return cell

    def recorded(self, size, x, y, drain, gate, source, *args, **kwargs):
        fingers.append({"kind": size[0], "w": size[1], "l": size[2], "x": x, "y": y,
                        "d": drain, "g": gate, "s": source})
        return device(self, size, x, y, drain, gate, source, *args, **kwargs)

    monkeypatch.setattr(module.Drawing, "pcell", stand_in)
    monkeypatch.setattr(module.Bias, "device", recorded)
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = module.Bias(layout)
    drawing.draw()
    return drawing, fingers


@pytest.fixture
def drawn(monkeypatch):
    """The bias drawn with each kit PCell stood in for by an empty cell, and every finger recorded.

    The kit's PCell library is not loaded outside KLayout, so the tests see the script's own
    placement, wiring, labels and fill, not the PCells' shapes.
    """
    return draw(bias, monkeypatch)


def schematic(root=ROOT):
    return subcircuits((root / "circuits" / "usvar_bias.spice").read_text())["usvar_bias"]


def schematic_devices(root=ROOT):
    devices = []
    for fields in schematic(root).lines:
        parameters = dict(field.split("=") for field in fields[6:])
        kind = "nmos" if fields[5] == "sg13_lv_nmos" else "pmos"
        devices.append((kind, *fields[1:4], value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6))
    return devices


def drawn_devices(fingers):
    return [(part["kind"], part["d"].lower(), part["g"].lower(), part["s"].lower(), part["w"], part["l"])
            for part in fingers]


def widths(devices):
    """Total width (um) of each kind, length and terminal set, a diode's drain and source in either order."""
    found = defaultdict(float)
    for kind, drain, gate, source, w, l in devices:
        if {drain, gate, source} == {drain}:
            continue
        found[(kind, round(l, 3), gate, tuple(sorted((drain, source))))] += w
    return {key: round(total, 3) for key, total in found.items()}


def test_the_drawing_holds_every_device_of_the_schematic(drawn):
    _, fingers = drawn
    assert widths(drawn_devices(fingers)) == widths(schematic_devices())


def test_the_reference_fault_moves_the_drawing_and_the_schematic_alike(tmp_path, monkeypatch):
    for folder in ("circuits", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests" / "faults" / "cmfb_reference_vdd.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True, timeout=30)
    spec = importlib.util.spec_from_file_location("usvar_bias_fault", tmp_path / "layout" / "usvar_bias.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    _, fingers = draw(module, monkeypatch)
    devices = schematic_devices(tmp_path)
    assert widths(drawn_devices(fingers)) == widths(devices)
    assert ("nmos", "vcmref", "vcmref", "vdd", 6.9, 2.0) in devices
    assert widths(devices) != widths(schematic_devices())


def test_every_finger_has_the_width_of_its_devices_fingers(drawn):
    _, fingers = drawn
    allowed = {(size[0], size[1], size[2]) for name, size in vars(bias).items()
               if isinstance(size, tuple) and len(size) == 3 and size[0] in ("nmos", "pmos")}
    for part in fingers:
        assert (part["kind"], part["w"], part["l"]) in allowed, part


def test_every_port_is_labelled_on_metal(drawn):
    drawing, _ = drawn
    cell = drawing.cell.cell
    labels = set()
    for name, index in drawing.cell.pins.items():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert labels == {port.upper() for port in schematic().ports}


def test_the_reference_diode_sits_between_the_sink_replicas(drawn):
    _, fingers = drawn
    row = sorted((part for part in fingers if part["w"] == bias.SINK[1]), key=lambda part: part["x"])
    assert [part["d"] for part in row] == ["VSS", "VBN1", "VCMREF", "VBN2", "VSS"]
    assert len({part["y"] for part in row}) == 1
    centres = [part["x"] + (bias.SINK[2] + 0.68) / 2 for part in row]
    assert centres[2] == pytest.approx(0.0, abs=1e-6)
    assert centres[1] == pytest.approx(-centres[3], abs=1e-6)
    assert all(part["s"] == "VSS" for part in row)


def test_every_device_is_placed_in_one_orientation(drawn):
    drawing, fingers = drawn
    instances = list(drawing.cell.cell.each_inst())
    assert len(instances) >= len(fingers)
    for instance in instances:
        assert instance.trans.rot == 0 and not instance.trans.is_mirror()


def test_the_feeds_are_one_row_of_units_between_dummies(drawn):
    _, fingers = drawn
    row = sorted((part for part in fingers if (part["w"], part["l"]) == bias.FEED[1:]), key=lambda part: part["x"])
    assert len(row) == 18
    assert len({part["y"] for part in row}) == 1
    assert row[0]["d"] == row[-1]["d"] == "VDD" and row[0]["g"] == row[-1]["g"] == "VDD"
    assert all(part["s"] == "VDD" for part in row)
    pitches = {round(second["x"] - first["x"], 3) for first, second in zip(row, row[1:])}
    assert len(pitches) == 1
    # each set's three reference units, two of each feed and one to VCMREF
    for index in "12":
        counts = defaultdict(int)
        for part in row[1:-1]:
            if part["g"] == "VBP" + index:
                counts[part["d"]] += 1
        assert counts == {"PCASC" + index: 3, "NFEED" + index: 2, "VCNFEED" + index: 2, "RFEED" + index: 1}


def test_the_sources_on_ibias_are_one_matched_row(drawn):
    _, fingers = drawn
    bottoms = sorted((part for part in fingers if (part["w"], part["l"]) == bias.SOURCE_BOTTOM[1:]),
                     key=lambda part: part["x"])
    assert len(bottoms) == len(bias.SOURCE_ORDER) + 2
    assert len({part["y"] for part in bottoms}) == 1
    assert bottoms[0]["g"] == bottoms[-1]["g"] == "VSS"
    assert all(part["g"] == "IBIAS" for part in bottoms[1:-1])
    # the reference's four units centred on the row, as each pair of the other sets
    positions = defaultdict(list)
    for position, part in enumerate(bottoms):
        positions[part["d"]].append(position)
    middle = (len(bottoms) - 1) / 2
    for net in ("REFS", "PREFS1", "PREFS2"):
        assert sum(positions[net]) / len(positions[net]) == pytest.approx(middle)


def test_no_fill_enters_a_matched_group(drawn):
    drawing, _ = drawn
    groups = db.Region()
    for box in drawing.rows:
        groups.insert(db.Box(*(bias.um(value) for value in box)))
    assert len(drawing.rows) == 5
    for layer, shapes in drawing.fill_layers.items():
        assert not shapes.is_empty(), layer
        assert (shapes & groups).is_empty(), layer


def test_cuts_land_only_where_both_layers_hold_one():
    # two crossing stripes: a cut fits only where both are wider than the cut and its enclosure
    wide = bias.region((0, 0, 3, 10)) & bias.region((-5, 4, 8, 7))
    assert bias.cut_centres(wide.sized(-bias.um(0.095 + 0.1)), 3.0)
    narrow = bias.region((0, 0, 0.3, 10)) & bias.region((-5, 4, 8, 7))
    assert bias.cut_centres(narrow.sized(-bias.um(0.095 + 0.1)), 3.0) == []
