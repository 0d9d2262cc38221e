import pytest

from usvar.reports import rows
from usvar.measure.records import MeasurementError

VALUES = """row,where,value,unit,netlist
q,typical,9.9994,,schematic
q,slow_cold,9.9971,,schematic
q,fast_hot,9.9978,,schematic
q,slow_hot,9.9990,,schematic
noise,typical temp=27,99.711,uVrms,schematic
noise,typical temp=85,109.45,uVrms,schematic
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quality factor | at least 9.2, at most 10.8 | 9.9971 |  | slow_cold | 9.9971 | 9.9994 | met on the schematic |
| Output noise | at most 120 | 109.45 | uVrms | typical temp=85 | 99.711 | 109.45 | met on the schematic |
"""
LIMITS = """[[spec]]
name = "q"
figure = "ringdown.q"
about = "Quality factor"

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
unit = "uVrms"
about = "Output noise"
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "table.md").write_text(TABLE)
    (tmp_path / "limits.toml").write_text(LIMITS)
    return tmp_path


def test_each_corner_gets_its_values_in_both_orders(run):
    values = rows.read_values(run / "values.csv")
    assert values["noise"]["typical"] == [99.711, 109.45]
    assert rows.spread([109.45, 99.711]) == rows.spread([99.711, 109.45]) == "99.711 to 109.45"
    text = rows.table(values, rows.read_statuses(run / "table.md"), run / "limits.toml")
    assert "| q | at least 9.2, at most 10.8 |  | 9.9994 | 9.9971 | 9.9978 | 9.999 | met on the schematic |" in text
    assert "| noise | at most 120 | uVrms | 99.711 to 109.45 |  |  |  | met on the schematic |" in text


def test_datasheet_section_is_replaced_between_its_markers(run):
    sheet = run / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{rows.BEGIN}\nstale table\n{rows.END}\n\nafter\n")
    assert rows.main(["--run", str(run), "--limits", str(run / "limits.toml"), "--datasheet", str(sheet),
                      "--note", "From run T."]) == 0
    text = sheet.read_text()
    assert "stale table" not in text and "From run T." in text and text.endswith("after\n")
    sheet.write_text("# Sheet without markers\n")
    assert rows.main(["--run", str(run), "--limits", str(run / "limits.toml"), "--datasheet", str(sheet),
                      "--note", "From run T."]) == 2


@pytest.mark.parametrize("values", [
    "",
    "row,where,value\nq,typical,not a number\n",
    "row,where,value\nq,nocorner,9.99\n",
])
def test_garbled_values_fail(tmp_path, values):
    (tmp_path / "values.csv").write_text(values)
    with pytest.raises(MeasurementError):
        rows.read_values(tmp_path / "values.csv")


def test_missing_run_or_row_fails(run):
    with pytest.raises(MeasurementError):
        rows.read_values(run / "absent.csv")
    values = rows.read_values(run / "values.csv")
    del values["noise"]
    with pytest.raises(MeasurementError):
        rows.table(values, rows.read_statuses(run / "table.md"), run / "limits.toml")
    (run / "table.md").write_text(TABLE + "| short | row |\n")
    with pytest.raises(MeasurementError):
        rows.read_statuses(run / "table.md")


def test_rows_of_the_project_follow_the_locked_ones(run):
    (run / "values.csv").write_text(VALUES + "overload_recovery,typical,2.845,us,schematic\n")
    (run / "table.md").write_text(TABLE + "| Recovery after an overload | at most 8.7 | 2.845 | us | typical | 2.845 | 2.845 | met on the schematic |\n")
    (run / "config.toml").write_text('[[spec]]\nname = "overload_recovery"\nfigure = "overload.recovery_us"\n'
                                     'unit = "us"\nabout = "Recovery after an overload"\n')
    text = rows.table(rows.read_values(run / "values.csv"), rows.read_statuses(run / "table.md"),
                      run / "limits.toml", run / "config.toml")
    names = [line.split("|")[1].strip() for line in text.splitlines()[2:]]
    assert names == ["q", "noise", "overload_recovery"]
    assert "| overload_recovery | at most 8.7 | us | 2.845 |  |  |  | met on the schematic |" in text
