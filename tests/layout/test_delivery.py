import klayout.db as db
import pytest

from conftest import CASES
from usvar.layout import delivery
from usvar.measure.records import MeasurementError

NETLIST = CASES / "delivery_netlist.spice"


def macro(path, width=533.07, height=800.12, extra=None):
    """A stand-in for the macro: its outline in VSS ring boxes, a wire and a pin label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("usvar_biquad")
    ring = top.shapes(layout.layer(134, 0))
    w, h = round(width * 1000), round(height * 1000)
    for box in (db.Box(0, 0, w, 3500), db.Box(0, h - 3500, w, h), db.Box(0, 0, 3500, h), db.Box(w - 3500, 0, w, h)):
        ring.insert(box)
    top.shapes(layout.layer(30, 0)).insert(db.Box(20000, 30000, 300000, 30300))
    top.shapes(layout.layer(30, 2)).insert(db.Text("X1P", db.Trans(25000, 30150)))
    if extra:
        top.shapes(layout.layer(*extra)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def test_tiles_stay_under_the_cap_with_gaps_between():
    box = db.Box(0, 0, 533070, 800120)
    found = delivery.tiles(box, 0.001)
    assert len(found) == 4
    assert max(max(tile.width(), tile.height()) for tile in found) <= 400000
    merged = db.Region(found).merged()
    assert merged.count() == 4
    assert (db.Region(box) - merged).area() < 0.005 * box.area()
    assert delivery.tiles(db.Box(0, 0, 300000, 200000), 0.001) == [db.Box(0, 0, 300000, 200000)]


def test_the_copy_carries_nofill_and_the_source_stays(tmp_path):
    source = macro(tmp_path / "usvar_biquad.gds")
    before = delivery.digest(source)
    lines = delivery.deliver(source, tmp_path / "delivery" / "usvar_biquad.gds", [NETLIST], "usvar_biquad")
    assert delivery.digest(source) == before
    assert f"{NETLIST}: 0.044 pF of plain capacitors, unchanged" in lines
    held = delivery.nofill_held(tmp_path / "delivery" / "usvar_biquad.gds", "usvar_biquad")
    assert set(held) == set(delivery.NOFILL)
    assert held["Metal5"][0] == pytest.approx(533.07 * 800.12)
    assert held["GatPoly"][1] <= 400.0 < held["Activ"][1]


def test_capacitance_sums_every_plain_capacitor():
    assert delivery.capacitance(NETLIST) == pytest.approx(44e-15)


@pytest.mark.parametrize("name", ["delivery_netlist_garbled.spice", "empty.txt", "no_such_netlist.spice"])
def test_a_garbled_empty_or_missing_netlist_fails(name):
    with pytest.raises(MeasurementError):
        delivery.capacitance(CASES / name)


def test_a_step_that_touches_the_extraction_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "usvar_biquad.spice"
    netlist.write_text(NETLIST.read_text())
    write_copy = delivery.write_copy

    def touching(source, out, cell):
        netlist.write_text(netlist.read_text().replace("Cw2 X1P X1N 4e-15", "Cw2 X1P X1N 4e-16"))
        return write_copy(source, out, cell)

    monkeypatch.setattr(delivery, "write_copy", touching)
    with pytest.raises(MeasurementError, match="capacitance changed"):
        delivery.deliver(macro(tmp_path / "usvar_biquad.gds"), tmp_path / "copy.gds", [netlist], "usvar_biquad")


def test_a_step_that_rewrites_the_source_fails(tmp_path, monkeypatch):
    source = macro(tmp_path / "usvar_biquad.gds")
    write_copy = delivery.write_copy

    def rewriting(source_path, out, cell):
        macro(source_path, width=533.0)
        return write_copy(source_path, out, cell)

    monkeypatch.setattr(delivery, "write_copy", rewriting)
    with pytest.raises(MeasurementError, match="changed while"):
        delivery.deliver(source, tmp_path / "copy.gds", [NETLIST], "usvar_biquad")


def test_a_copy_with_more_than_nofill_changed_fails(tmp_path):
    source = macro(tmp_path / "usvar_biquad.gds")
    copy = tmp_path / "copy.gds"
    delivery.write_copy(source, copy, "usvar_biquad")
    layout = db.Layout()
    layout.read(str(copy))
    layout.top_cell().shapes(layout.layer(30, 0)).insert(db.Box(0, 0, 500, 500))
    layout.write(str(copy))
    with pytest.raises(MeasurementError, match="more than its nofill"):
        delivery.same_but_nofill(source, copy, "usvar_biquad")


def test_a_source_that_carries_nofill_already_fails(tmp_path):
    source = macro(tmp_path / "usvar_biquad.gds", extra=(67, 23))
    with pytest.raises(MeasurementError, match="already carries nofill"):
        delivery.write_copy(source, tmp_path / "copy.gds", "usvar_biquad")


def test_a_copy_with_an_open_layer_or_a_long_tile_fails(tmp_path):
    source = macro(tmp_path / "usvar_biquad.gds")
    for layer, box in (((67, 23), None), ((5, 23), db.Box(0, 0, 533070, 800120))):
        copy = tmp_path / "copy.gds"
        delivery.write_copy(source, copy, "usvar_biquad")
        layout = db.Layout()
        layout.read(str(copy))
        shapes = layout.top_cell().shapes(layout.find_layer(*layer))
        shapes.clear()
        if box:
            shapes.insert(box)
        layout.write(str(copy))
        with pytest.raises(MeasurementError):
            delivery.nofill_held(copy, "usvar_biquad")


def test_a_missing_or_misnamed_gds_fails(tmp_path):
    with pytest.raises(MeasurementError):
        delivery.write_copy(tmp_path / "none.gds", tmp_path / "copy.gds", "usvar_biquad")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream")
    with pytest.raises(MeasurementError, match="not a readable GDS"):
        delivery.write_copy(garbled, tmp_path / "copy.gds", "usvar_biquad")
    source = macro(tmp_path / "usvar_biquad.gds")
    with pytest.raises(MeasurementError, match="top cells"):
        delivery.write_copy(source, tmp_path / "copy.gds", "usvar_macro")
