"""The benches' copies of the next stage's input branch against branch b of network 1.

The fixture loads each output with a copy of branch b, and the driver bench loads its
lines with that branch's switches, so that both follow the schematic's sizes. In a clocked
deck the copy's switches take copies of the IP's own driver outputs; a held-phase deck
drives them from bench pulses that it alters to the phase it holds.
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


PHASES = ("p1e", "p1l", "p1lb", "p2e", "p2l", "p2lb")


def copies(text, source):
    """The voltage-controlled copies of the six phases from the given net prefix, one a phase."""
    lines = [line.split() for line in text.splitlines()]
    return {phase: [fields for fields in lines if fields[:1] == [f"eload_{phase}"]] for phase in PHASES} == {
        phase: [[f"eload_{phase}", f"load_{phase}", "0", f"{source}{phase}", "0", "1"]] for phase in PHASES}


def test_the_fixture_leaves_the_next_stages_phases_to_the_deck():
    text = (ROOT / "benches/fixture.spice").read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "vebgrc" and len(fields) > 1:
            assert not fields[1].startswith(("load_", "line_")), line


def test_a_clocked_deck_copies_the_ips_driver_outputs_onto_lines():
    text = (ROOT / "benches/next_stage_phases.spice").read_text()
    assert copies(text, "xdut.")
    lines = [line.split() for line in text.splitlines()]
    for phase in PHASES:
        assert [f"rline_{phase}", f"load_{phase}", f"line_{phase}", "500"] in lines
        assert [f"cline_{phase}", f"line_{phase}", "0", "150f"] in lines


def test_a_held_deck_sets_the_phases_from_sources_it_alters():
    lines = [line.split() for line in (ROOT / "benches/next_stage_held.spice").read_text().splitlines()]
    sources = {fields[0]: fields[1] for fields in lines if fields[:1] and fields[0].startswith("vload_")}
    assert sources == {f"vload_{phase}": f"line_{phase}" for phase in PHASES}
    for deck in ("ota.sp", "oppoint.sp", "core.sp"):
        text = (ROOT / "benches" / deck).read_text()
        for source in sources:
            assert f"alter {source} dc = " in text, (deck, source)


def test_every_deck_with_the_fixture_makes_the_next_stages_phases():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    with_fixture = [deck for deck in decks if "fixture" in deck.read_text().split(".control")[0]]
    assert len(with_fixture) >= 10
    for deck in with_fixture:
        text = deck.read_text()
        clocked = ".include $ROOT/benches/next_stage_phases.spice" in text
        held = ".include $ROOT/benches/next_stage_held.spice" in text
        assert clocked != held, deck.name
        assert clocked == ("xdut " in text), deck.name
