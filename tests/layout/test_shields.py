import klayout.db as db
import pytest

from usvar.layout import shields
from usvar.measure.records import MeasurementError

PAIRS = (("X1P", "X1N"), ("X2P", "X2N"))


def um(value):
    return round(value * 1000)


def case(path, lengths=None, outside=None, plates=True):
    """A macro in small: each summing node a MIM plate in a network cell, tied by a stack to a
    Metal3 route of the given length in the top cell, all under one VSS TopMetal2 shield."""
    lengths = lengths or {"X1P": 100.0, "X1N": 101.0, "X2P": 100.0, "X2N": 100.0}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("usvar_biquad")
    network = layout.create_cell("usvar_network1")
    top.insert(db.CellInstArray(network.cell_index(), db.Trans()))

    def box(cell, spec, x1, y1, x2, y2):
        cell.shapes(layout.layer(*spec)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    for row, name in enumerate(lengths):
        y = 10.0 + 10.0 * row
        if plates:
            box(network, (36, 0), 0.0, y - 3.0, 5.0, y + 3.0)
        box(network, (126, 0), -0.5, y - 3.5, 5.5, y + 3.5)
        box(top, (125, 0), 2.0, y - 0.2, 2.4, y + 0.2)
        box(top, (67, 0), 1.8, y - 0.4, 2.6, y + 0.4)
        for cut in ((66, 0), (49, 0)):
            box(top, cut, 2.1, y - 0.1, 2.3, y + 0.1)
        box(top, (50, 0), 1.9, y - 0.3, 2.5, y + 0.3)
        box(top, (30, 0), 2.0, y - 0.15, 2.0 + lengths[name], y + 0.15)
        top.shapes(layout.layer(30, 2)).insert(db.Text(name, db.Trans(um(10.0), um(y))))
    box(top, (134, 0), -5.0, 0.0, 150.0, 60.0)
    top.shapes(layout.layer(134, 2)).insert(db.Text("VSS", db.Trans(um(-4.0), um(1.0))))
    if outside:
        box(top, (30, 0), 2.0 + lengths[outside], 10.0 + 10.0 * list(lengths).index(outside) - 0.15,
            160.0, 10.0 + 10.0 * list(lengths).index(outside) + 0.15)
    layout.write(str(path))
    return path


@pytest.fixture(autouse=True)
def two_pairs(monkeypatch):
    monkeypatch.setattr(shields, "PAIRS", PAIRS)


def test_a_covered_and_balanced_case_passes(tmp_path):
    lines, status = shields.check(case(tmp_path / "case.gds"), "usvar_biquad")
    assert status == 0
    assert "every summing-node and top-plate shape lies under the VSS TopMetal2" in lines
    lengths = [line.split() for line in lines if line.startswith("X1P/X1N")]
    assert ["X1P/X1N", "Metal3", "100.00", "101.00", "0.99%"] in lengths
    assert ["X1P/X1N", "Metal4", "0.60", "0.60", "0.00%"] in lengths


def test_a_route_outside_the_shield_fails(tmp_path):
    lines, status = shields.check(case(tmp_path / "case.gds", outside="X2N"), "usvar_biquad")
    assert status == 1
    assert [line for line in lines if "outside the shield" in line] == ["X2N outside the shield: Metal3 3.000 um2"]


@pytest.mark.parametrize("longer", ["X2P", "X2N"])
def test_unequal_routes_fail_in_either_order(tmp_path, longer):
    lengths = {"X1P": 100.0, "X1N": 100.0, "X2P": 100.0, "X2N": 100.0, longer: 103.0}
    lines, status = shields.check(case(tmp_path / "case.gds", lengths=lengths), "usvar_biquad")
    assert status == 1
    row = next(line for line in lines if line.startswith("X2P/X2N"))
    assert row.split()[4] == "2.91%" and row.endswith("over 2%")


def test_lengths_are_compared_layer_by_layer():
    assert shields.imbalance({"Metal3": 100.0}, {"Metal3": 100.0, "Metal4": 5.0}) == {"Metal3": 0.0, "Metal4": 1.0}
    assert shields.imbalance({"Metal4": 98.0}, {"Metal4": 100.0}) == pytest.approx({"Metal4": 0.02})


def test_a_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such GDS"):
        shields.check(tmp_path / "none.gds", "usvar_biquad")
    with pytest.raises(MeasurementError, match="no cell"):
        shields.check(case(tmp_path / "case.gds"), "usvar_macro")
    with pytest.raises(MeasurementError, match="no MIM"):
        shields.check(case(tmp_path / "bare.gds", plates=False), "usvar_biquad")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream")
    with pytest.raises(MeasurementError, match="not a readable GDS"):
        shields.check(garbled, "usvar_biquad")


def test_a_missing_label_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shields, "PAIRS", PAIRS + (("INP", "INN"),))
    with pytest.raises(MeasurementError, match="no label for INP, INN"):
        shields.check(case(tmp_path / "case.gds"), "usvar_biquad")
