import importlib.util
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
SPEC = importlib.util.spec_from_file_location("drawing", ROOT / "layout" / "drawing.py")
drawing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drawing)
um = drawing.um


def sample(mirror=False):
    """A 40 by 30 um field left of x = 0 with a VSS row on Metal1 along its bottom, a foreign
    Metal2 line and a foreign active, and a field 10 um above it that no stripe reaches. A
    mirrored sample has the same shapes on the right."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = drawing.Drawing(layout, "sample")
    for side in (-1, 1) if mirror else (-1,):
        cell.box("Metal1", side * 40.0, 0.0, 0.0, 1.0)
        cell.box("Metal2", side * 20.3, 5.0, side * 20.0, 25.0)
        cell.box("Activ", side * 12.0, 12.0, side * 10.0, 14.0)
    field = db.Region(db.Box(um(-40.0), 0, um(-2.0), um(30.0)))
    island = db.Region(db.Box(um(-40.0), um(40.0), um(-2.0), um(60.0)))
    seed = db.Region(db.Box(um(-40.0), 0, 0, um(1.0)))
    layers = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"]
    drawn = drawing.vss_fill(cell, field + island, layers, {"Metal1": seed}, mirror=mirror)
    return cell, drawn, island


def test_every_piece_reaches_the_seed_and_the_island_is_dropped():
    cell, drawn, island = sample()
    for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"):
        assert not drawn[layer].is_empty(), layer
        assert (drawn[layer] & island).is_empty(), layer
    # every Metal2 piece has a Via1 to a Metal1 piece or to the seed row
    ends = drawn["Metal1"] + db.Region(db.Box(um(-40.0), 0, 0, um(1.0)))
    for piece in drawn["Metal2"].each():
        via = drawn["Via1"].interacting(db.Region(piece))
        assert not via.interacting(ends).is_empty()
    # every active and poly piece has a contact
    for layer in ("Activ", "GatPoly"):
        for piece in drawn[layer].each():
            assert not drawn["Cont"].interacting(db.Region(piece)).is_empty(), layer


def test_fill_keeps_clear_of_what_is_drawn_and_of_itself():
    cell, drawn, _ = sample()
    line = db.Region(db.Box(um(-20.3), um(5.0), um(-20.0), um(25.0)))
    active = db.Region(db.Box(um(-12.0), um(12.0), um(-10.0), um(14.0)))
    assert (drawn["Metal2"] & line.sized(um(0.45))).is_empty()
    assert (drawn["Activ"] & active.sized(um(0.95))).is_empty()
    assert (drawn["GatPoly"] & active.sized(um(0.95))).is_empty()
    assert (drawn["Activ"] & drawn["GatPoly"]).is_empty()
    for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"):
        assert drawn[layer].space_check(um(0.3)).is_empty(), layer
        assert drawn[layer].width_check(um(0.3)).is_empty(), layer
    # every active within 6 um of a contact
    assert (drawn["Activ"] - drawn["Cont"].sized(um(6.0))).is_empty()


@pytest.mark.parametrize("layer", ["Activ", "Metal2", "Via1"])
def test_a_mirrored_fill_is_its_own_image(layer):
    cell, _, _ = sample(mirror=True)
    shapes = db.Region(cell.cell.begin_shapes_rec(cell.layers[layer])).merged()
    image = shapes.transformed(db.Trans(db.Trans.M90, 0, 0))
    assert (shapes ^ image).is_empty()
    assert not (shapes & db.Region(db.Box(0, 0, um(40.0), um(30.0)))).is_empty()


def test_clean_cuts_back_pieces_that_face_across_a_corner():
    # two pieces left between keep-outs that touch at a corner, 0.195 um apart across it
    region = db.Region([db.Box(um(-23.0), um(238.2), um(-21.905), um(239.5)),
                        db.Box(um(-21.71), um(237.5), um(-20.5), um(238.25))])
    assert not region.space_check(um(0.21)).is_empty()
    found = drawing.cleaned(region, um(0.15))
    assert found.space_check(um(0.3)).is_empty()
    assert found.area() > 0.5 * region.area()
