import klayout.db as db
import pytest

from usvar.layout import fill_trial
from usvar.measure.records import MeasurementError


def chip(path, inside=(), outside=True, seal=True, offset=100000):
    """A filled stand-in chip: a 50 by 80 um macro in a seal ring, with fill pieces around it
    on every layer and on the given layers inside it."""
    layout = db.Layout()
    layout.dbu = 0.001
    macro = layout.create_cell("usvar_biquad")
    macro.shapes(layout.layer(134, 0)).insert(db.Box(0, 0, 50000, 80000))
    top = layout.create_cell(fill_trial.TOP)
    top.insert(db.CellInstArray(macro.cell_index(), db.Trans(offset, offset)))
    if seal:
        ring = db.Region(db.Box(0, 0, 300000, 300000)) - db.Region(db.Box(20000, 20000, 280000, 280000))
        top.shapes(layout.layer(*fill_trial.SEAL)).insert(ring)
    for name, number in fill_trial.FILL.items():
        shapes = top.shapes(layout.layer(number, fill_trial.DATATYPE))
        if outside:
            shapes.insert(db.Box(30000, 30000, 33000, 33000))
            shapes.insert(db.Box(200000, 200000, 203000, 203000))
        if name in inside:
            shapes.insert(db.Box(offset + 10000, offset + 10000, offset + 13000, offset + 13000))
    layout.write(str(path))
    return path


def test_a_clean_chip_has_no_fill_inside(tmp_path):
    found = fill_trial.fill_count(chip(tmp_path / "filled.gds"), "usvar_biquad")
    assert found == {name: (0, 2) for name in fill_trial.FILL}


@pytest.mark.parametrize("layer", ["Metal5", "GatPoly", "TopMetal2"])
def test_a_piece_inside_the_outline_is_counted(tmp_path, layer):
    found = fill_trial.fill_count(chip(tmp_path / "filled.gds", inside=(layer,)), "usvar_biquad")
    assert found[layer] == (1, 2)
    assert sum(inside for inside, _ in found.values()) == 1


def test_a_piece_that_only_touches_the_outline_is_outside(tmp_path):
    path = chip(tmp_path / "filled.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.find_layer(67, 22)).insert(db.Box(97000, 100000, 100000, 103000))
    layout.write(str(path))
    assert fill_trial.fill_count(path, "usvar_biquad")["Metal5"] == (0, 3)


def test_a_chip_without_fill_or_seal_ring_fails(tmp_path):
    with pytest.raises(MeasurementError, match="drew no"):
        fill_trial.fill_count(chip(tmp_path / "bare.gds", outside=False), "usvar_biquad")
    with pytest.raises(MeasurementError, match="seal ring"):
        fill_trial.fill_count(chip(tmp_path / "open.gds", seal=False), "usvar_biquad")
    with pytest.raises(MeasurementError, match="seal ring"):
        fill_trial.fill_count(chip(tmp_path / "astride.gds", offset=250000), "usvar_biquad")


def test_a_missing_gds_or_macro_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fill_trial.fill_count(tmp_path / "none.gds", "usvar_biquad")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream")
    with pytest.raises(MeasurementError, match="not a readable GDS"):
        fill_trial.fill_count(garbled, "usvar_biquad")
    with pytest.raises(MeasurementError, match="placements"):
        fill_trial.fill_count(chip(tmp_path / "filled.gds"), "usvar_macro")
    with pytest.raises(MeasurementError):
        fill_trial.wrap(tmp_path / "none.gds", tmp_path / "wrapped.gds", "usvar_biquad")


def test_the_macro_is_centred_in_a_square_chip(tmp_path):
    source = tmp_path / "macro.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("usvar_biquad").shapes(layout.layer(134, 0)).insert(db.Box(0, 0, 50000, 80000))
    layout.write(str(source))
    side = fill_trial.wrap(source, tmp_path / "wrapped.gds", "usvar_biquad", margin=10.0)
    assert side == pytest.approx(100.0)
    wrapped = db.Layout()
    wrapped.read(str(tmp_path / "wrapped.gds"))
    assert wrapped.cell(fill_trial.TOP).bbox() == db.Box(25000, 10000, 75000, 90000)
