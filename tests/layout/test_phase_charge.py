import math

import pytest

from conftest import CASES
from usvar.layout.phase_charge import PHASE_S, charges, left_at_sampling, main
from usvar.layout.references import couplings
from usvar.measure.records import MeasurementError

TEXT = (CASES / "references_network.spice").read_text()


def test_the_charge_is_vdd_times_the_rising_lines_less_the_falling_ones():
    found = charges(couplings(TEXT)[1], 1.2)
    # VCMO: P1LB 4.21 and P2L 0.85 rise, P1L 2.78 and P2LB 1.01 fall
    assert 1e15 * found["VCMO"] == pytest.approx(1.2 * (4.21 + 0.85 - 2.78 - 1.01), rel=1e-9)
    # VCMI: P2E 0.346 rises, P1E 0.330 falls
    assert 1e15 * found["VCMI"] == pytest.approx(1.2 * (0.346 - 0.330), rel=1e-9)


def test_a_line_that_rises_and_one_that_falls_are_told_apart():
    swapped = TEXT.replace("Cw3 P1LB VCMO 4.21f", "Cw3 P1LB VCMO 1.01f").replace("Cw5 P2LB VCMO 1.01f", "Cw5 P2LB VCMO 4.21f")
    assert 1e15 * charges(couplings(swapped)[1], 1.2)["VCMO"] == pytest.approx(1.2 * (1.01 + 0.85 - 2.78 - 4.21), rel=1e-9)


def test_the_step_decays_through_the_references_source():
    step, left = left_at_sampling(1e-15, "VCMO")
    assert 1e6 * step == pytest.approx(50.0, rel=1e-9)
    assert left / step == pytest.approx(math.exp(-PHASE_S / 200e-9), rel=1e-9)
    # VCMI's 500 ohm takes its step out in 10 ns
    assert left_at_sampling(1e-15, "VCMI")[1] < 1e-12
    with pytest.raises(MeasurementError):
        left_at_sampling(1e-15, "VCMREF")


def test_a_missing_coupling_fails():
    with pytest.raises(MeasurementError):
        charges({("P1E", "VCMO"): 1e-15}, 1.2)


def test_the_record_counts_each_cell_as_often_as_the_biquad_holds_it(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(TEXT)
    assert main([str(path), f"{path}:2"]) == 0
    total = 3 * 1.2 * (4.21 + 0.85 - 2.78 - 1.01)
    assert f"biquad VCMO: {total:.3f} fC" in capsys.readouterr().out
    assert main([str(tmp_path / "missing.spice")]) == 2
    assert main([f"{path}:0"]) == 2
    assert main([f"{path}:two"]) == 2
