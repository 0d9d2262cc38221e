import re
import tomllib
from pathlib import Path

import pytest

from usvar.design.netlist import grounded_capacitors, mim_units, subcircuits
from usvar.measure.records import MeasurementError
from usvar.design.sizing import square_capacitance

CIRCUITS = Path(__file__).parents[2] / "circuits"

# branch: (file, subcircuit, plates of the P side, plates of the N side)
BRANCHES = {
    "integrating": [("usvar_network1", ("x1p", "outp"), ("x1n", "outn")),
                    ("usvar_network2", ("x2p", "lpp"), ("x2n", "lpn"))],
    "b": [("usvar_network1", ("b_top_p", "b_bottom_p"), ("b_top_n", "b_bottom_n"))],
    "d": [("usvar_network1", ("d_top_p", "d_bottom_p"), ("d_top_n", "d_bottom_n"))],
    "a": [("usvar_network1", ("a_top_p", "a_bottom_p"), ("a_top_n", "a_bottom_n"))],
    "c": [("usvar_network2", ("c_top_p", "c_bottom_p"), ("c_top_n", "c_bottom_n"))],
}


def plate_capacitance(cell: str) -> dict[tuple[str, str], float]:
    """cap_cmim capacitance in pF between each (top, bottom) pair of nets, every unit square."""
    units = mim_units(subcircuits((CIRCUITS / f"{cell}.spice").read_text()), cell)
    total = {}
    for plates, sizes in units.items():
        assert all(width == length for width, length in sizes), f"{cell} {plates} has a unit that is not square"
        total[plates] = sum(square_capacitance(width) for width, _ in sizes)
    return total


@pytest.fixture(scope="module")
def ratio_file():
    return tomllib.loads((CIRCUITS / "usvar_ratios.toml").read_text())


@pytest.mark.parametrize("branch", sorted(BRANCHES))
def test_networks_follow_the_ratio_file(ratio_file, branch):
    wanted = {entry["name"]: entry["capacitance_pf"] for entry in ratio_file["branch"]}[branch]
    for cell, positive, negative in BRANCHES[branch]:
        capacitance = plate_capacitance(cell)
        for plates in (positive, negative):
            assert capacitance[plates] == pytest.approx(wanted, rel=2e-4), f"{cell} {plates}"


def test_every_unit_is_its_own_instance():
    for cell in ("usvar_network1", "usvar_network2"):
        text = (CIRCUITS / f"{cell}.spice").read_text().lower()
        assert not re.search(r"cap_cmim[^\n]*\bm\s*=", text)


def test_spice_numbers_take_every_scale_suffix():
    from usvar.design.netlist import value

    assert value("50a") == pytest.approx(50e-18, rel=1e-9, abs=0)
    assert value("145.8f") == pytest.approx(145.8e-15, rel=1e-9, abs=0)
    assert value("14.8u") == pytest.approx(14.8e-6)
    assert value("2meg") == pytest.approx(2e6)
    assert value("3") == pytest.approx(3.0)


EXTRACTED = """.subckt cell A B VSS
Cw0 A VSS 2e-15 scale={cap_cpara}
Cw1 VSS B 3e-15
Cw2 A B 5e-15 scale={cap_cpara}
.ends
"""


def test_plain_capacitors_to_ground_take_the_corners_factor_where_they_carry_it():
    found = grounded_capacitors(subcircuits(EXTRACTED), "cell", cpara=1.1)
    assert found["a"] == pytest.approx(2.2e-15, rel=1e-9, abs=0)
    assert found["b"] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert set(found) == {"a", "b"}


@pytest.mark.parametrize("line", ["Cw3 A VSS 1e-15 scale=1.1", "Cw3 A VSS 1e-15 m=2", "Cw3 A VSS"])
def test_a_capacitor_to_ground_that_is_not_plain_fails(line):
    with pytest.raises(MeasurementError):
        grounded_capacitors(subcircuits(EXTRACTED.replace(".ends", line + "\n.ends")), "cell")
