import pytest

from usvar.layout.extraction import drop_shorted, main, merge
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
