"""The benches' copies of the next stage's input branch against branch b of network 1.

The fixture loads each output with a copy of branch b, and the driver bench loads its
lines with that branch's switches, so that both follow the schematic's sizes.
"""

from collections import Counter
from pathlib import Path

from usvar.design.netlist import subcircuits, value

ROOT = Path(__file__).resolve().parents[2]


def cells(path):
    return subcircuits((ROOT / path).read_text())


def devices(lines, model):
    """(w, l, ng) of every device of this model, w and l in um, counted."""
    found = Counter()
    for fields in lines:
        if fields[0].startswith("x") and model in fields:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            found[(round(value(sizes["w"]) * 1e6, 3), round(value(sizes["l"]) * 1e6, 3), int(sizes.get("ng", "1")))] += 1
    return found


def branch_b():
    """Transistors and capacitor units of the P half of branch b in the schematic."""
    network = cells("circuits/usvar_network1.spice")
    transistors = {"sg13_lv_nmos": Counter(), "sg13_lv_pmos": Counter()}
    units = Counter()
    for fields in network["usvar_network1"].lines:
        if not fields[0].startswith("xb_p_"):
            continue
        model = fields[-1] if "=" not in fields[-1] else None
        if "cap_cmim" in fields:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            units[(round(value(sizes["w"]) * 1e6, 3), round(value(sizes["l"]) * 1e6, 3))] += 1
            continue
        inner = network[model]
        for kind in transistors:
            transistors[kind] += devices(inner.lines, kind)
    return transistors, units


def test_the_fixtures_next_stage_is_branch_b():
    transistors, units = branch_b()
    stage = cells("benches/fixture.spice")["nextstage"]
    for kind, wanted in transistors.items():
        assert devices(stage.lines, kind) == wanted, kind
    drawn = Counter()
    for fields in stage.lines:
        if "cap_cmim" in fields:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            drawn[(round(value(sizes["w"]) * 1e6, 3), round(value(sizes["l"]) * 1e6, 3))] += 1
    assert drawn == units


def test_the_driver_benchs_next_input_has_both_halves_of_branch_b():
    transistors, _ = branch_b()
    copy = cells("benches/driver.sp")["driver_next_input"]
    for kind, wanted in transistors.items():
        assert devices(copy.lines, kind) == Counter({size: 2 * count for size, count in wanted.items()}), kind
