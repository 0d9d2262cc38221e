import math

import pytest

from conftest import CASES, run_module
from usvar.layout.macro_references import MISMATCH, main, residues
from usvar.measure.records import MeasurementError

TEXT = (CASES / "references_macro.spice").read_text()


def rows(text=TEXT):
    return {row["reference"]: row for row in residues(text)}


def test_the_charge_is_vdd_times_the_rising_lines_less_the_falling_ones():
    found = rows()
    # P1LB, P2E and P2L rise into phase 2, P1E, P1L and P2LB fall
    assert found["VCMO"]["charge"] == pytest.approx(1.2e-15 * (4.6 + 0.45 + 7.1 - 0.2 - 3.1 - 5.8), rel=1e-9)
    assert found["VCMI"]["charge"] == pytest.approx(1.2e-15 * (0.9 - 0.6), rel=1e-9)
    assert found["VCMREF"]["charge"] == pytest.approx(1.2e-15 * (0.075 - 0.08), rel=1e-9)


def test_the_kick_decays_through_the_decoupling_until_sampling():
    vcmo = rows()["VCMO"]
    assert vcmo["step"] == pytest.approx(3.66e-15 / 20e-12, rel=1e-9)
    # 10 kohm on 20 pF over the 471 ns phase
    assert 1e6 * vcmo["left"] == pytest.approx(183.0 * math.exp(-471 / 200), rel=1e-9)
    assert 1e6 * vcmo["left"] == pytest.approx(17.37, abs=0.01)
    # VCMREF on its own 150.155 fF through 30 kohm, about 4.5 ns, is gone by then
    vcmref = rows()["VCMREF"]
    assert vcmref["capacitance"] == pytest.approx(150.155e-15, rel=1e-9)
    assert abs(vcmref["left"]) < 1e-12 and vcmref["step"] < 0


def test_the_differential_share_is_the_residue_times_three_sigma_of_the_ratio():
    assert MISMATCH == pytest.approx(0.00187, abs=2e-5)
    vcmo = rows()["VCMO"]
    assert vcmo["share"] == pytest.approx(vcmo["left"] * MISMATCH, rel=1e-12)


@pytest.mark.parametrize("line, extra, charge", [
    # 2 fF more of P2L, which rises: 6.06 fC, over 6 fC, while 28.8 uV is left
    ("Cw4 P2L VCMO 7.1f", "Cw4 P2L VCMO 9.1f", 6.06e-15),
    # 8.1 fF more of P1L, which falls: -6.06 fC
    ("Cw2 P1L VCMO 3.1f", "Cw2 P1L VCMO 11.2f", -6.06e-15),
])
def test_a_reference_beside_a_late_line_fails_on_either_edge(tmp_path, line, extra, charge):
    text = TEXT.replace(line, extra)
    vcmo = rows(text)["VCMO"]
    assert vcmo["charge"] == pytest.approx(charge, rel=1e-9)
    assert abs(vcmo["left"]) < 30e-6 and not vcmo["met"]
    path = tmp_path / "usvar_biquad.spice"
    path.write_text(text)
    done = run_module("usvar.layout.macro_references", path)
    assert done.returncode == 1
    assert [line.split()[0] for line in done.stdout.splitlines() if "missed" in line] == ["VCMO"]


def test_a_residue_over_its_bound_fails_under_the_charge_bound(tmp_path):
    # VCMO with 10 pF at the pin: a step of 366 uV, 3.3 uV left through 10 kohm, 76 uV through 30 kohm
    import usvar.layout.macro_references as record
    saved = record.DECOUPLING["VCMO"]
    try:
        record.DECOUPLING["VCMO"] = (10e3, 10e-12, "a weaker pin")
        vcmo = rows()["VCMO"]
        assert 1e6 * vcmo["left"] == pytest.approx(366.0 * math.exp(-4.71), rel=1e-9)
        assert vcmo["left"] < 30e-6
        record.DECOUPLING["VCMO"] = (30e3, 10e-12, "a weaker pin")
        vcmo = rows()["VCMO"]
        assert vcmo["left"] > 30e-6 and abs(vcmo["charge"]) < 6e-15 and not vcmo["met"]
    finally:
        record.DECOUPLING["VCMO"] = saved


def test_the_record_of_the_case_meets(tmp_path):
    path = tmp_path / "usvar_biquad.spice"
    path.write_text(TEXT)
    done = run_module("usvar.layout.macro_references", path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "VCMO: 3.6600 fC at each change into phase 2" in done.stdout


@pytest.mark.parametrize("text", [
    TEXT.replace("Cw12 VCMREF VSS 150f\n", "").replace("Cw8 P1E VCMREF 0.08f\n", "").replace("Cw9 P2E VCMREF 0.075f\n", ""),
    TEXT.replace("Cw3 P1LB VCMO 4.6f", "Cw3 P1LB VCMO four"),
    TEXT.replace("usvar_biquad", "usvar_network1"),
    TEXT.replace("Cw1 P2E VCMO 0.45f\n", "").replace("Cw7 P2E VCMI 0.9f\n", "").replace("Cw9 P2E VCMREF 0.075f\n", "")
        .replace("Cw14 P2E VSS 80f\n", ""),
])
def test_a_garbled_or_missing_input_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        residues(text)
    path = tmp_path / "usvar_biquad.spice"
    path.write_text(text)
    assert main([str(path)]) == 2
    assert main([str(tmp_path / "missing.spice")]) == 2
