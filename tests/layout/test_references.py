import pytest

from conftest import CASES
from usvar.layout.references import couplings, judged, main
from usvar.measure.records import MeasurementError

TEXT = (CASES / "references_network.spice").read_text()


def rows(text):
    return {row["reference"]: row for row in judged(couplings(text)[1])}


def test_each_clock_against_each_reference():
    name, found = couplings(TEXT)
    assert name == "usvar_network1"
    assert found[("P1E", "VCMI")] == pytest.approx(330e-18)
    assert found[("P1LB", "VCMO")] == pytest.approx(4.21e-15)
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
