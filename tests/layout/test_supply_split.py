import pytest

from usvar.layout import supply_split
from usvar.measure.records import MeasurementError

from conftest import ROOT


def test_script_edits_each_match_the_drawing_script_once():
    text = supply_split.split_script((ROOT / "layout" / "usvar_biquad.py").read_text())
    for block in ("network", "ota", "cmfb", "driver"):
        assert f'strap("VDD_" + {block}[1:].upper()' in text
    assert 'strap("VDD_BIAS"' in text
    assert 'strap("VDD", ' not in text


def test_script_refuses_a_drawing_without_the_strap_via():
    text = (ROOT / "layout" / "usvar_biquad.py").read_text().replace('self.cut(*end, "TopVia2")', "pass")
    with pytest.raises(MeasurementError):
        supply_split.split_script(text)


def test_schematic_gives_every_block_its_own_supply_port():
    text = supply_split.split_schematic((ROOT / "circuits" / "usvar_biquad.spice").read_text())
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[-len(supply_split.BLOCKS):] == ["VDD_" + block for block in supply_split.BLOCKS]
    assert "xota2 X2N X2P LPP LPN CMC2 VBP2 VCP2 VCN2 VBN2 BOOST2P BOOST2P BOOST2N BOOST2N VDD_OTA2 VSS usvar_ota" in text
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 9 and not any(" VDD " in line for line in instances)


def test_schematic_refuses_a_block_it_does_not_know():
    text = (ROOT / "circuits" / "usvar_biquad.spice").read_text().replace("xbias IBIAS", "xreference IBIAS")
    with pytest.raises(MeasurementError):
        supply_split.split_schematic(text)
