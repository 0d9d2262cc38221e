import re
import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

from usvar.sizing import square_capacitance

CIRCUITS = Path(__file__).parent.parent / "circuits"

# branch: (file, subcircuit, plates of the P side, plates of the N side)
BRANCHES = {
    "integrating": [("usvar_network1", ("x1p", "outp"), ("x1n", "outn")),
                    ("usvar_network2", ("x2p", "lpp"), ("x2n", "lpn"))],
    "b": [("usvar_network1", ("b_top_p", "b_bottom_p"), ("b_top_n", "b_bottom_n"))],
    "d": [("usvar_network1", ("d_top_p", "d_bottom_p"), ("d_top_n", "d_bottom_n"))],
    "a": [("usvar_network1", ("a_top_p", "a_bottom_p"), ("a_top_n", "a_bottom_n"))],
    "c": [("usvar_network2", ("c_top_p", "c_bottom_p"), ("c_top_n", "c_bottom_n"))],
}


def subcircuits(path: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Ports and instance lines of every subcircuit in a netlist, in lower case."""
    result, current = {}, None
    for line in path.read_text().lower().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            result[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            result[current][1].append(fields)
    return result


def plate_capacitance(cells, name: str) -> dict[tuple[str, str], float]:
    """cap_cmim capacitance in pF between each (top, bottom) pair of nets."""
    ports, lines = cells[name]
    total = defaultdict(float)
    for fields in lines:
        if not fields[0].startswith("x"):
            continue
        parameters = dict(field.split("=") for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes.pop()
        if model == "cap_cmim":
            width = float(parameters["w"].rstrip("u"))
            length = float(parameters["l"].rstrip("u"))
            assert width == length, f"{fields[0]} is not square"
            total[tuple(nodes)] += square_capacitance(width)
        elif model in cells:
            inner_ports = cells[model][0]
            for (top, bottom), value in plate_capacitance(cells, model).items():
                mapping = dict(zip(inner_ports, nodes))
                if top in mapping and bottom in mapping:
                    total[(mapping[top], mapping[bottom])] += value
    return total


@pytest.fixture(scope="module")
def ratio_file():
    return tomllib.loads((CIRCUITS / "usvar_ratios.toml").read_text())


@pytest.mark.parametrize("branch", sorted(BRANCHES))
def test_networks_follow_the_ratio_file(ratio_file, branch):
    wanted = {entry["name"]: entry["capacitance_pf"] for entry in ratio_file["branch"]}[branch]
    for cell, positive, negative in BRANCHES[branch]:
        cells = subcircuits(CIRCUITS / f"{cell}.spice")
        capacitance = plate_capacitance(cells, cell)
        for plates in (positive, negative):
            assert capacitance[plates] == pytest.approx(wanted, rel=2e-4), f"{cell} {plates}"


def test_every_unit_is_its_own_instance():
    for cell in ("usvar_network1", "usvar_network2"):
        text = (CIRCUITS / f"{cell}.spice").read_text().lower()
        assert not re.search(r"cap_cmim[^\n]*\bm\s*=", text)
