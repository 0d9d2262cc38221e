import pytest

from usvar.records import MeasurementError
from usvar.wiring import balance, capacitances, main

CMFB = """* usvar_cmfb, extracted by Magic
.subckt usvar_cmfb OUTP OUTN CMC VSS
X0 CMC OUTP cap_cmim l=25.8u w=25.8u
Cw0 OUTP VSS 10f
Cw1 OUTN VSS 10f
Cw2 OUTP OUTN 2f
Cw3 CMC OUTP 3f
Cw4 CMC OUTN 3f
Cw5 rapt VSS {rapt}
Cw6 rant VSS 1f
Cw7 rapb rant 0.5f
Cw8 ranb VSS 1.5f
Cw9 rbpt VSS 1f
Cw10 rbnt VSS 1f
Cw11 rbpb VSS 1f
Cw12 rbnb VSS 1f
.ends
"""


def netlist(rapt="1f"):
    return CMFB.format(rapt=rapt)


def test_ground_and_coupling_are_summed_apart():
    _, ground, coupling = capacitances(netlist())
    assert ground["outp"] == pytest.approx(10e-15)
    # OUTN and CMC, the cap_cmim device left out
    assert coupling["outp"] == pytest.approx(5e-15)
    assert coupling["cmc"] == pytest.approx(6e-15)
    assert "vss" not in ground


def test_each_pair_against_its_partner():
    name, rows = balance(netlist())
    assert name == "usvar_cmfb"
    out = rows[0]
    assert out["pair"] == "OUT"
    assert sum(out["p"]) == pytest.approx(15e-15)
    assert out["mismatch"] == pytest.approx(0.0)
    # rant 1 fF plus 0.5 fF of coupling to rapb, rapt 1 fF
    assert rows[1]["mismatch"] == pytest.approx((1.0 - 1.5) / 1.0)


@pytest.mark.parametrize("rapt, mismatch", [("1.53f", 0.02), ("1.47f", -0.0204)])
def test_unequal_pairs_in_both_orders(rapt, mismatch):
    _, rows = balance(netlist(rapt))
    assert rows[1]["mismatch"] == pytest.approx(mismatch, abs=1e-4)


def test_the_command_fails_a_pair_beyond_the_balance(tmp_path, capsys):
    path = tmp_path / "usvar_cmfb.spice"
    path.write_text(netlist().replace("Cw7 rapb rant 0.5f\n", "Cw7 rapb VSS 0.02f\n"))
    # rapt and rant equal, rapb 0.02 fF against ranb 1.5 fF
    assert main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any("set A top" in line and " met" in line for line in lines)
    assert any("set A bottom" in line and "missed" in line for line in lines)


def test_the_command_passes_a_balanced_cell(tmp_path, capsys):
    path = tmp_path / "usvar_cmfb.spice"
    path.write_text(netlist().replace("Cw7 rapb rant 0.5f\n", "Cw7 rapb VSS 1.5f\n"))
    assert main([str(path)]) == 0
    assert "missed" not in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (netlist().replace("Cw11 rbpb VSS 1f\n", ""), "no extracted capacitance"),
    (netlist().replace("Cw3 CMC OUTP 3f", "Cw3 CMC OUTP three"), "not understood"),
    (netlist().replace("Cw3 CMC OUTP 3f", "Cw3 CMC OUTP"), "not understood"),
    ("Cw0 A VSS 1f\n", "no .subckt"),
    (".subckt usvar_cmfb A\n.ends\n", "no extracted capacitor"),
    (netlist().replace("usvar_cmfb", "other_cell"), "no pairs known"),
])
def test_a_missing_or_garbled_netlist_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        balance(text)


def test_a_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice")]) == 2
    assert capsys.readouterr().err.startswith("error:")
