import pytest

from conftest import CASES
from usvar.layout.references import couplings, judged, largest, main
from usvar.measure.records import MeasurementError

TEXT = (CASES / "references_network.spice").read_text()


def rows(text):
    return {row["reference"]: row for row in judged(couplings(text)[1])}


def test_each_clock_against_each_reference():
    name, found = couplings(TEXT)
    assert name == "usvar_network1"
    assert found[("P1E", "VCMI")] == pytest.approx(330e-18, rel=1e-9, abs=0)
    assert found[("P1LB", "VCMO")] == pytest.approx(4.21e-15, rel=1e-9, abs=0)
    # no coupling at all is a zero, not a miss
    assert found[("P1E", "VCMO")] == 0.0


def test_the_early_phases_agree():
    found = rows(TEXT)
    assert found["VCMI"]["difference"] == pytest.approx(16 / 346, rel=1e-6)
    assert found["VCMI"]["met"]
    # both under the floor count as equal
    assert found["VCMO"]["difference"] == 0.0 and found["VCMO"]["met"]


@pytest.mark.parametrize("first, second", [("330a", "370a"), ("370a", "330a")])
def test_unequal_early_phases_fail_in_both_orders(first, second):
    text = TEXT.replace("Cw0 P1E VCMI 330a", f"Cw0 P1E VCMI {first}").replace("Cw1 P2E VCMI 346a", f"Cw1 P2E VCMI {second}")
    row = rows(text)["VCMI"]
    assert row["difference"] == pytest.approx(40 / 370, rel=1e-6)
    assert not row["met"]


def test_a_large_coupling_fails_even_when_matched():
    text = TEXT.replace("330a", "5.2f").replace("346a", "5.3f")
    assert not rows(text)["VCMI"]["met"]
    # and a factor of two below passes
    text = TEXT.replace("330a", "2.6f").replace("346a", "2.65f")
    assert rows(text)["VCMI"]["met"]


def test_the_command_records_and_fails(tmp_path, capsys):
    good = tmp_path / "good.spice"
    good.write_text(TEXT)
    assert main([str(good)]) == 0
    assert "P1E and P2E to VCMI 0.330 and 0.346 fF" in capsys.readouterr().out
    bad = tmp_path / "bad.spice"
    bad.write_text(TEXT.replace("346a", "660a"))
    assert main([str(bad)]) == 1


@pytest.mark.parametrize("text", [
    TEXT.replace("Cw9 VCMI VSS 40f\n", "").replace("Cw0 P1E VCMI 330a\n", "").replace("Cw1 P2E VCMI 346a\n", ""),
    TEXT.replace("Cw0 P1E VCMI 330a", "Cw0 P1E VCMI much"),
    "Cw0 P1E VCMI 1f\n",
])
def test_garbled_or_missing_nets_fail(text, tmp_path):
    with pytest.raises(MeasurementError):
        couplings(text)
    path = tmp_path / "cell.spice"
    path.write_text(text)
    assert main([str(path)]) == 2
    assert main([str(tmp_path / "missing.spice")]) == 2


CMFB = (CASES / "references_cmfb.spice").read_text()
# the same lines once VCMREF faces VSS on both sides of the device row
SHIELDED = CMFB.replace("8.4863e-16", "3.817e-17").replace("4.539e-17", "3.772e-17")


def test_the_cmfb_is_judged_on_its_own_references():
    name, found = couplings(CMFB)
    assert name == "usvar_cmfb"
    assert found[("P1E", "VCMREF")] == pytest.approx(848.63e-18, rel=1e-9, abs=0)
    assert found[("P2L", "VCMO")] == pytest.approx(1.35e-15, rel=1e-9, abs=0)
    # the CMFB has no VCMI, and the networks no VCMREF
    assert ("P1E", "VCMI") not in found
    assert ("P1E", "VCMREF") not in couplings(TEXT)[1]


def test_the_cmfb_as_first_drawn_misses_and_its_shielded_lines_meet():
    found = {row["reference"]: row for row in judged(couplings(CMFB)[1])}
    assert found["VCMREF"]["difference"] == pytest.approx(1 - 45.39 / 848.63, rel=1e-6)
    assert not found["VCMREF"]["met"]
    assert found["VCMO"]["met"]
    assert all(row["met"] for row in judged(couplings(SHIELDED)[1]))


@pytest.mark.parametrize("line, clock", [("Cw7 P2L VCMO 1.35e-15", "P2L"), ("Cw6 P1L VCMO 1.1e-16", "P1L")])
def test_any_clock_line_over_the_limit_fails(line, clock, tmp_path, capsys):
    worst = largest(couplings(SHIELDED)[1])
    assert (worst["clock"], worst["reference"], worst["met"]) == ("P2L", "VCMO", True)
    text = SHIELDED.replace(line, line.rsplit(" ", 1)[0] + " 5.2f")
    worst = largest(couplings(text)[1])
    assert worst["clock"] == clock and worst["farads"] == pytest.approx(5.2e-15, rel=1e-9, abs=0) and not worst["met"]
    path = tmp_path / "cmfb.spice"
    path.write_text(text)
    assert main([str(path)]) == 1
    assert f"largest coupling {clock} to VCMO 5.200 fF, missed" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    CMFB.replace("Cw0 P1E VCMREF 8.4863e-16\n", "").replace("Cw1 P1L VCMREF 9.49e-18\n", "")
        .replace("Cw2 P2E VCMREF 4.539e-17\n", "").replace("Cw3 P2L VCMREF 9.31e-18\n", "").replace("Cw9 VCMREF VSS 9.3f\n", ""),
    CMFB.replace("usvar_cmfb", "usvar_bias"),
])
def test_a_cmfb_without_vcmref_or_an_unknown_cell_fails(text):
    with pytest.raises(MeasurementError):
        couplings(text)
