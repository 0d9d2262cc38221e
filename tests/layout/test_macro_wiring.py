import shutil

import pytest

from conftest import CASES, run_module
from usvar.layout.macro_wiring import (drift, joining, left_out, nets_between_blocks, instances, main, read_wires, wire_load,
                                       wired, wiring, within)
from usvar.measure.records import MeasurementError

FOLDER = CASES / "macro_wiring"
CELLS = ("usvar_amp", "usvar_drv", "usvar_net")
NETS = ["x1p", "outp", "x2p", "lpp", "p1e"]

# the made-up macro's wiring, as its header gives it
TOTALS = {"x1p": 22.9e-15, "outp": 43.2e-15, "x2p": 17.7e-15, "lpp": 42.0e-15, "p1e": 156.6e-15,
          "boost1": 0.25e-15, "boost2": 0.25e-15}
LOAD = {joining(*pair): farads for pair, farads in {
    ("x1p", "vss"): 20.9e-15, ("outp", "vss"): 41.2e-15, ("x2p", "vss"): 15.0e-15, ("lpp", "vss"): 40.5e-15,
    ("p1e", "vss"): 155.4e-15, ("x1p", "outp"): 2.0e-15, ("x2p", "lpp"): 1.5e-15, ("x2p", "p1e"): 1.2e-15}.items()}


def read(name):
    return (FOLDER / name).read_text()


def extractions():
    return {cell: read(f"cells/{cell}.spice") for cell in CELLS}


def found(macro=None, schematic=None):
    return wiring(read("macro.spice") if macro is None else macro,
                  read("schematic.spice") if schematic is None else schematic, extractions())


def command(tmp_path, macro=None, wires=None, schematic=None, drop=()):
    """The command line on a copy of the case, with any file replaced or left out."""
    cells = tmp_path / "cells"
    shutil.copytree(FOLDER / "cells", cells)
    files = {"macro.spice": macro, "usvar_wires.spice": wires, "schematic.spice": schematic}
    for name, text in files.items():
        (tmp_path / name).write_text(read(name) if text is None else text)
    for name in drop:
        (tmp_path / name).unlink()
    return run_module("usvar.layout.macro_wiring", tmp_path / "macro.spice", "--schematic",
                      tmp_path / "schematic.spice", "--cells", cells, "--wires", tmp_path / "usvar_wires.spice")


def test_nets_between_blocks_leave_the_supplies_and_single_pins_out():
    _, blocks = instances(read("schematic.spice"))
    # the booster joins count, since two ports of one amplifier meet there
    assert nets_between_blocks(blocks) == ("p1e", "x1p", "outp", "boost1", "x2p", "lpp", "boost2")


def test_each_net_total_is_the_macro_less_every_instance():
    wires = found()
    for net, total in TOTALS.items():
        assert wires.total(net) == pytest.approx(total, rel=1e-9), net


def test_instances_of_one_cell_are_taken_apart():
    wires = found()
    # 3 fF in each amplifier's own extraction, 0.2 fF more over amplifier 1 in the macro
    assert wires.cells[joining("x1p", "xamp1_fold")] == pytest.approx(3e-15)
    assert wires.cells[joining("x2p", "xamp2_fold")] == pytest.approx(3e-15)
    assert wires.between("x1p", "xamp1_fold") == pytest.approx(0.2e-15)


def test_ports_the_top_level_joins_lose_their_own_coupling():
    # BOOST to CASC, 0.4 fF in the amplifier, is a short in the macro
    assert found().cells[joining("boost1", "vss")] == pytest.approx(1.6e-15)
    assert joining("boost1", "boost1") not in found().cells


def test_an_inner_net_named_otherwise_moves_between_rows_but_not_the_total():
    wires = found()
    assert wires.between("x2p", "xnet2_top") == pytest.approx(-2e-15)
    assert wires.between("x2p", "xnet2_a_10_20#") == pytest.approx(2e-15)
    assert wires.total("x2p") == pytest.approx(TOTALS["x2p"])


def test_the_load_keeps_couplings_of_a_femtofarad_and_grounds_the_rest():
    load = wire_load(found(), NETS)
    assert set(load) == set(LOAD)
    for pair, farads in LOAD.items():
        assert load[pair] == pytest.approx(farads, rel=1e-9), pair


def test_a_coupling_the_wires_keep_comes_off_both_nets():
    load = wire_load(found(), NETS, kept={joining("x1p", "p1e")})
    assert load[joining("x1p", "p1e")] == pytest.approx(0.4e-15)
    assert load[joining("x1p", "vss")] == pytest.approx(20.5e-15)
    assert load[joining("p1e", "vss")] == pytest.approx(155.0e-15)


def test_the_typed_load_holds_the_made_up_macro():
    rows = drift(found(), read("usvar_wires.spice"))
    assert len(rows) == len(LOAD)
    assert within(rows)
    assert main([str(FOLDER / "macro.spice"), "--schematic", str(FOLDER / "schematic.spice"),
                 "--cells", str(FOLDER / "cells"), "--wires", str(FOLDER / "usvar_wires.spice")]) == 0


def test_the_command_prints_the_load_to_type_in(tmp_path):
    done = command(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "cx1p_wire X1P VSS 20.9f scale={cap_cpara}" in lines
    assert "cx2p_p1e_wire X2P P1E 1.2f scale={cap_cpara}" in lines


@pytest.mark.parametrize("old, new", [
    ("cx1p_wire X1P VSS 20.9f", "cx1p_wire X1P VSS 41.8f"),
    ("cp1e_x2p_wire P1E X2P 1.2f", "cp1e_x2p_wire P1E X2P 0.6f"),
    ("clpp_wire LPP VSS 40.5f", "clpp_wire LPP VSS 44.6f"),
    ("clpp_wire LPP VSS 40.5f", "clpp_wire LPP VSS 36.4f"),
])
def test_a_capacitor_off_by_more_than_the_tolerance_fails(tmp_path, old, new):
    done = command(tmp_path, wires=read("usvar_wires.spice").replace(old, new))
    assert done.returncode == 1
    assert sum("missed" in line for line in done.stdout.splitlines()) == 1


def test_swapped_nets_fail(tmp_path):
    wires = read("usvar_wires.spice").replace("cx1p_wire X1P VSS", "cx1p_wire X2P VSS") \
        .replace("cx2p_wire X2P VSS", "cx2p_wire X1P VSS")
    done = command(tmp_path, wires=wires)
    assert done.returncode == 1
    missed = [line for line in done.stdout.splitlines() if "missed" in line]
    assert [line.split()[0] for line in missed] == ["X1P", "X2P"]


def test_a_schematic_with_swapped_pins_fails(tmp_path):
    # network 1's summing node and output exchanged: X1P takes the output's 20 fF off the macro
    schematic = read("schematic.spice").replace("xnet1 INP OUTP X1P P1E", "xnet1 INP X1P OUTP P1E")
    done = command(tmp_path, schematic=schematic)
    assert done.returncode != 0


def test_a_coupling_the_wires_lack_fails(tmp_path):
    done = command(tmp_path, wires=read("usvar_wires.spice").replace("cx1p_outp_wire X1P OUTP 2f scale={cap_cpara}\n", ""))
    assert done.returncode == 1
    assert any(line.startswith("X1P to OUTP") and "missed" in line for line in done.stdout.splitlines())


@pytest.mark.parametrize("name", ["macro.spice", "usvar_wires.spice", "schematic.spice", "cells/usvar_net.spice"])
def test_a_missing_file_fails(tmp_path, name):
    done = command(tmp_path, drop=[name])
    assert done.returncode == 2
    assert "No such file" in done.stderr


@pytest.mark.parametrize("file, old, new", [
    ("macro", "C3 X1P VSS 32f", "C3 X1P VSS"),
    ("macro", "C3 X1P VSS 32f", "C3 X1P VSS thirty"),
    ("macro", "C3 X1P VSS 32f", "C3 X1P VSS 32"),
    ("macro", ".subckt usvar_biquad", ".subckt usvar_other"),
    ("wires", "cx1p_wire X1P VSS 20.9f", "cx1p_wire X1P VSS twenty"),
    ("wires", "cx1p_wire X1P VSS 20.9f scale={cap_cpara}", "cx1p_wire X1P VSS scale={cap_cpara}"),
    ("wires", "cx1p_wire X1P VSS 20.9f", "cx1p_wire X1P VDD 20.9f"),
    ("wires", "cx1p_wire X1P VSS 20.9f", "rx1p_wire X1P VSS 20.9"),
    ("wires", "cx1p_wire X1P VSS 20.9f scale={cap_cpara}", "cx1p_wire X1P VSS 20.9f"),
    ("wires", "cx1p_wire X1P VSS 20.9f scale={cap_cpara}", "cx1p_wire X1P VSS 20.9f scale=1.1"),
    ("schematic", "xnet2 OUTP LPP X2P P1E VSS usvar_net", "xnet2 OUTP LPP X2P VSS usvar_net"),
    ("schematic", "xnet2 OUTP LPP X2P P1E VSS usvar_net", "xnet2 OUTP LPP X2P P1E VSS usvar_wires"),
])
def test_a_garbled_line_fails(tmp_path, file, old, new):
    text = read({"macro": "macro.spice", "wires": "usvar_wires.spice", "schematic": "schematic.spice"}[file])
    assert old in text
    done = command(tmp_path, **{file: text.replace(old, new)})
    assert done.returncode == 2
    assert done.stderr.startswith("error: ")


def test_a_net_with_less_in_the_macro_than_in_its_cells_is_refused():
    with pytest.raises(MeasurementError, match="less in the macro than in its cells"):
        wire_load(found(macro=read("macro.spice").replace("C3 X1P VSS 32f", "C3 X1P VSS 2f")), NETS)


def test_a_wire_net_that_joins_no_two_blocks_is_refused():
    with pytest.raises(MeasurementError, match="INP is not a net between"):
        wire_load(found(), ["inp"])


def test_a_net_of_a_femtofarad_or_more_is_wired_and_a_lighter_one_is_not():
    # each booster join holds 0.25 fF of the macro's own wiring
    assert wired(found()) == ["x1p", "outp", "x2p", "lpp", "p1e"]
    assert left_out(found(), ["x1p", "outp", "x2p", "lpp", "p1e"]) == []
    assert left_out(found(), ["x1p", "outp", "p1e"]) == ["x2p", "lpp"]


def test_a_net_that_the_wires_leave_out_fails(tmp_path):
    wires = read("usvar_wires.spice").replace(" LPP P1E VSS", " P1E VSS") \
        .replace("clpp_wire LPP VSS 40.5f scale={cap_cpara}\n", "") \
        .replace("clpp_x2p_wire LPP X2P 1.5f scale={cap_cpara}\n", "") \
        .replace("cx2p_wire X2P VSS 15f", "cx2p_wire X2P VSS 16.5f")
    assert "LPP" not in wires
    done = command(tmp_path, wires=wires)
    assert done.returncode == 1
    missed = [line for line in done.stdout.splitlines() if "missed" in line]
    assert len(missed) == 1 and missed[0].split()[:3] == ["LPP", "total", "42.000"], missed
    assert "left out of usvar_wires" in missed[0]


def test_the_written_file_holds_the_macro_and_scales_every_line(tmp_path):
    written = tmp_path / "written.spice"
    assert main([str(FOLDER / "macro.spice"), "--schematic", str(FOLDER / "schematic.spice"),
                 "--cells", str(FOLDER / "cells"), "--write", str(written)]) == 0
    text = written.read_text()
    nets, elements = read_wires(text)
    assert nets == ["x1p", "outp", "x2p", "lpp", "p1e"]
    assert elements == pytest.approx(LOAD, rel=1e-3)
    lines = [line for line in text.splitlines() if line.startswith("c")]
    assert lines and all(line.endswith(" scale={cap_cpara}") for line in lines)
    assert within(drift(found(), text))
