import math
import os
import subprocess
from pathlib import Path

import pytest

from usvar.layout.extraction import (SCALED_NOTE, corner_scaled, drop_shorted, drop_shorted_transistors, main, merge,
                                     merge_capacitors, rectangle)
from usvar.measure.records import MeasurementError

CELL = """* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=1u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=2u pre_layout=0
X3 A VDD B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X4 A G B VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X5 A B cap_cmim l=7.6u w=7.6u
Cw0 A B 1.5e-15
.ends
"""


def transistors(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if "sg13_lv_" in line}


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_on_the_same_nets_become_one_device():
    text, before, after = merge(CELL)
    assert (before, after) == (5, 4)
    merged = parameters(transistors(text)["X0"])
    assert merged["ng"] == "2"
    assert float(merged["w"]) == pytest.approx(20e-6)


def test_a_finger_drawn_the_other_way_adds_its_drain_to_the_source():
    merged = parameters(transistors(merge(CELL)[0])["X0"])
    # X0 has A as drain (1p) and B as source (3p); X1 has B as drain (5p) and A as source (7p)
    assert float(merged["ad"]) == pytest.approx(8e-12)
    assert float(merged["as"]) == pytest.approx(8e-12)
    assert float(merged["pd"]) == pytest.approx(10e-6)
    assert float(merged["ps"]) == pytest.approx(10e-6)


def test_other_length_gate_or_model_stays_apart():
    devices = transistors(merge(CELL)[0])
    assert set(devices) == {"X0", "X2", "X3", "X4"}
    assert parameters(devices["X2"])["l"] == "2u"
    assert devices["X3"][2] == "VDD"
    assert devices["X4"][5] == "sg13_lv_pmos"


def test_capacitors_and_subcircuit_lines_are_kept():
    text = merge(CELL)[0]
    for line in ("X5 A B cap_cmim l=7.6u w=7.6u", "Cw0 A B 1.5e-15", ".subckt cell A B G VDD VSS", ".ends"):
        assert line in text.splitlines()


def test_continuation_lines_are_read():
    text, before, after = merge(".subckt c A G B VSS\nX0 A G B VSS sg13_lv_nmos w=10u\n+ l=1u\n.ends\n")
    assert (before, after) == (1, 1)


@pytest.mark.parametrize("line", ["X0 A G B VSS sg13_lv_nmos w=10u l=1u garbage",
                                  "X0 A G B VSS sg13_lv_nmos l=1u",
                                  "X0 A G B VSS sg13_lv_nmos w=ten l=1u"])
def test_a_garbled_transistor_fails(line):
    with pytest.raises(MeasurementError):
        merge(f".subckt c A G B VSS\n{line}\n.ends\n")


def test_command_line(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(CELL)
    assert main([str(source), "--out", str(tmp_path / "merged")]) == 0
    assert "5 extracted transistors merged into 4" in capsys.readouterr().out
    assert (tmp_path / "merged" / "cell.spice").exists()


def test_a_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt c A B\nX0 A B cap_cmim l=7.6u w=7.6u\n.ends\n")
    assert main([str(source), "--out", str(tmp_path / "merged")]) != 0
    assert main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "merged")]) != 0


def test_dummy_units_leave_and_the_rest_stay():
    text, dropped = drop_shorted("X0 A B cap_cmim l=5u w=5u\nX1 VSS VSS cap_cmim l=5u w=5u\n"
                                 "X2 vss VSS cap_cmim l=5u w=5u\nX3 A A sg13_lv_nmos w=1u l=1u\nCw0 VSS VSS 1f\n")
    assert dropped == 2
    assert text.splitlines() == ["X0 A B cap_cmim l=5u w=5u", "X3 A A sg13_lv_nmos w=1u l=1u", "Cw0 VSS VSS 1f"]


ARRAY = """.subckt net A B C
X10 A B cap_cmim l=14.8u w=14.8u
Cw0 A VSS 2e-15
X11 A B cap_cmim l=14.8u w=14.8u
X12 B A cap_cmim l=14.8u w=14.8u
X13 A C cap_cmim l=14.8u w=14.8u
X14 A B cap_cmim l=8.515u w=8.515u
.ends
"""


def capacitors(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if "cap_cmim" in line}


def size(fields):
    sizes = dict(field.split("=") for field in fields[4:])
    return float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u"))


def test_units_on_the_same_plates_become_one_capacitor_of_their_area_and_perimeter():
    text, before, after = merge_capacitors(ARRAY)
    assert (before, after) == (5, 3)
    width, length = size(capacitors(text)["X10"])
    area = 2 * 14.8 ** 2 + 8.515 ** 2
    perimeter = 4 * (2 * 14.8 + 8.515)
    assert width * length == pytest.approx(area, rel=1e-8)
    assert 2 * (width + length) == pytest.approx(perimeter, rel=1e-8)
    assert width >= length


def test_the_merged_capacitor_keeps_the_units_mismatch():
    # the kit's relative sigma of 1% over the square root of the area in um2, on each unit's
    # capacitance, with the units drawn independently
    sides = (14.8, 14.8, 8.515)
    units = [side * side for side in sides]
    together = math.sqrt(sum((area * 0.01 / math.sqrt(area)) ** 2 for area in units)) / sum(units)
    assert 0.01 / math.sqrt(sum(units)) == pytest.approx(together, rel=1e-12)


def test_other_plates_and_the_other_orientation_stay_apart():
    devices = capacitors(merge_capacitors(ARRAY)[0])
    assert set(devices) == {"X10", "X12", "X13"}
    assert devices["X12"] == "X12 B A cap_cmim l=14.8u w=14.8u".split()
    assert devices["X13"] == "X13 A C cap_cmim l=14.8u w=14.8u".split()


def test_the_merged_capacitor_takes_its_first_units_place():
    lines = merge_capacitors(ARRAY)[0].splitlines()
    assert lines[1].startswith("X10 A B cap_cmim ")
    assert lines[2] == "Cw0 A VSS 2e-15"
    assert lines[-1] == ".ends"


def test_units_of_two_subcircuits_stay_apart():
    text = ".subckt one A B\nX0 A B cap_cmim l=5u w=5u\n.ends\n.subckt two A B\nX0 A B cap_cmim l=5u w=5u\n.ends\n"
    assert merge_capacitors(text)[1:] == (2, 2)


@pytest.mark.parametrize("line", ["X0 A B cap_cmim l=5u", "X0 A B cap_cmim l=5u w=5u m=2", "X0 A B cap_cmim l=5u w=5u junk"])
def test_a_garbled_unit_fails(line):
    with pytest.raises(MeasurementError):
        merge_capacitors(f".subckt c A B\n{line}\n.ends\n")


def test_a_rectangle_exists_only_for_a_perimeter_of_at_least_a_squares():
    assert rectangle(4.0, 8.0) == pytest.approx((2.0, 2.0))
    with pytest.raises(MeasurementError):
        rectangle(4.0, 7.0)


def test_command_line_merges_the_capacitor_units(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(ARRAY.replace(".ends", "X20 A B G VSS sg13_lv_nmos w=1u l=1u\n.ends"))
    assert main([str(source), "--out", str(tmp_path / "merged")]) == 0
    assert "5 capacitor units merged into 3" in capsys.readouterr().out


def test_command_line_can_keep_the_units(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(ARRAY.replace(".ends", "X20 A B G VSS sg13_lv_nmos w=1u l=1u\n.ends"))
    assert main([str(source), "--out", str(tmp_path / "units"), "--units"]) == 0
    assert (tmp_path / "units" / "cell.spice").read_text().count(" cap_cmim ") == 5


def test_every_plain_capacitor_follows_the_corner_and_the_netlist_says_so():
    text, count = corner_scaled(merge(CELL)[0])
    lines = text.splitlines()
    assert count == 1
    assert lines[1] == SCALED_NOTE
    assert "Cw0 A B 1.5e-15 scale={cap_cpara}" in lines
    assert not any("scale=" in line for line in lines if not line.startswith("Cw"))


@pytest.mark.parametrize("line", ["Cw1 A B", "Cw1 A B 1.5e-15 m=2", "Cw1 A B one"])
def test_a_capacitor_that_is_not_plain_fails(line):
    with pytest.raises(MeasurementError):
        corner_scaled(CELL.replace(".ends", line + "\n.ends"))


def test_command_line_scales_the_plain_capacitors(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(CELL)
    assert main([str(source), "--out", str(tmp_path / "merged")]) == 0
    assert "1 plain capacitors scaled by cap_cpara" in capsys.readouterr().out
    assert "Cw0 A B 1.5e-15 scale={cap_cpara}" in (tmp_path / "merged" / "cell.spice").read_text()


PLATES = """* plates, extracted by Magic
.subckt plates A B
X0 A B cap_cmim l=7.6u w=7.6u
Cw0 A B 1.5e-15
.ends
"""


def corner_capacitance(tmp_path, section, netlist):
    """The capacitance between A and B of a merged netlist as ngspice sees it at the kit's capacitor corner."""
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    deck = tmp_path / "corner.sp"
    deck.write_text(f"* plates at {section}\n.lib {library} {section}\n{corner_scaled(netlist)[0]}"
                    "vprobe a 0 dc 0 ac 1\nxplates a 0 plates\n"
                    ".control\nac lin 1 1meg 1meg\nlet farads = mag(i(vprobe)) / (2 * pi * 1meg)\n"
                    "echo \"farads $&farads\" > farads.txt\n.endc\n.end\n")
    (tmp_path / "farads.txt").unlink(missing_ok=True)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    return float((tmp_path / "farads.txt").read_text().split()[1])


@pytest.mark.skipif("PDK_ROOT" not in os.environ, reason="needs the kit's corner library under PDK_ROOT")
@pytest.mark.parametrize("section, factor", [("cap_typ", 1.0), ("cap_wcs", 1.1), ("cap_bcs", 0.9)])
def test_ngspice_scales_the_plain_capacitor_by_the_kits_factor(tmp_path, section, factor):
    # The MIM unit moves with the corner as well, so the plain capacitor is read as the
    # difference to the same netlist without it.
    bare = corner_capacitance(tmp_path, section, PLATES.replace("Cw0 A B 1.5e-15\n", ""))
    femtofarads = 1e15 * (corner_capacitance(tmp_path, section, PLATES) - bare)
    assert femtofarads == pytest.approx(factor * 1.5, rel=1e-3)


def test_transistors_with_every_terminal_on_one_net_leave():
    text = CELL.replace(".ends", "X9 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u\nX10 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u\n"
                                 "X11 VSS VSS A VSS sg13_lv_nmos w=2u l=1u\n.ends")
    kept, dropped = drop_shorted_transistors(text)
    assert dropped == 2
    names = [line.split()[0] for line in kept.splitlines() if line.startswith("X")]
    assert "X9" not in names and "X10" not in names
    # a device with a terminal on another net stays, and so does every other line
    assert "X11" in names and "Cw0 A B 1.5e-15" in kept
    assert drop_shorted_transistors(CELL) == (CELL, 0)


def test_command_line_counts_the_dummy_transistors(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(CELL.replace(".ends", "X9 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u\n.ends"))
    assert main([str(source), "--out", str(tmp_path / "merged")]) == 0
    assert "1 of them dummies with every terminal on one net, left out" in capsys.readouterr().out
    assert "X9 " not in (tmp_path / "merged" / "cell.spice").read_text()
