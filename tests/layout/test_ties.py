import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def klayout_python():
    """This interpreter, which has klayout.db from the project's test extras; without it the tests fail."""
    assert importlib.util.find_spec("klayout") is not None, "klayout.db is missing: install the project's test extras"
    return sys.executable


def ties(*layouts):
    result = subprocess.run([klayout_python(), "-m", "usvar.layout.ties", *map(str, layouts)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    rows = {}
    for line in result.stdout.splitlines()[1:]:
        fields = line.split()
        kind = " ".join(fields[1:4])
        rows[(fields[0], kind)] = (float(fields[4]), line)
    return result, rows


@pytest.mark.parametrize("case", ["ties_substrate", "ties_substrate_reversed"])
def test_the_farthest_corner_of_the_farthest_active_is_found(case):
    result, rows = ties(CASES / f"{case}.txt")
    assert result.returncode == 0, result.stderr
    distance, line = rows[("substrate", "N+ in substrate")]
    # corner (15, 14) against the tie's corner (1, 10)
    assert distance == pytest.approx((14 ** 2 + 4 ** 2) ** 0.5, abs=0.002)
    assert "(15.00, 14.00)" in line
    assert "(5.00, 12.00) to (15.00, 14.00)" in line


@pytest.mark.parametrize("case, y", [("ties_well", 5.0), ("ties_well_reversed", 25.0)])
def test_the_worst_well_is_reported_and_fails_the_limit(case, y):
    result, rows = ties(CASES / f"{case}.txt")
    assert result.returncode == 1
    distance, line = rows[("wells", "P+ in n-well")]
    assert distance == pytest.approx(26.0, abs=0.002)
    assert f"(28.00, {y:.2f})" in line
    assert "missed" in line


def test_a_tie_in_another_well_does_not_count():
    result, _ = ties(CASES / "ties_other_well.txt")
    assert result.returncode == 2
    assert "has P+ active and no tie" in result.stderr


def test_a_tap_without_contacts_is_no_tie():
    result, _ = ties(CASES / "ties_no_contact.txt")
    assert result.returncode == 2
    assert "no tie" in result.stderr


@pytest.mark.parametrize("case", ["ties_garbled.txt", "no_such_layout.gds", "empty.txt"])
def test_a_missing_or_garbled_layout_fails(case):
    result, rows = ties(CASES / case)
    assert result.returncode == 2
    assert result.stderr.startswith("error:")
    assert not rows


def test_a_network_cell_name_keeps_the_columns(tmp_path):
    layout = tmp_path / "ties_network.txt"
    layout.write_text((CASES / "ties_substrate.txt").read_text().replace("STRNAME substrate", "STRNAME usvar_network2"))
    result, rows = ties(layout)
    assert result.returncode == 0, result.stderr
    header, row = result.stdout.splitlines()[:2]
    assert row.index("N+ in substrate") == header.index("active")
