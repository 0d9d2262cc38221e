import pytest

from usvar.measure.core import main, summarise
from usvar.measure.records import MeasurementError

HELD = {"op_error_mv": 0.02, "pm_deg": 72.5, "gain_db": 74.9, "ugf_mhz": 14.2}


def write_figures(path, figures):
    path.write_text("".join(f"{name} {value}\n" for name, value in figures.items()))
    return path


def test_figures_pass_through_once_the_operating_point_holds():
    assert summarise(HELD) == pytest.approx(HELD)


def test_the_command_prints_the_margin(tmp_path, capsys):
    assert main([str(write_figures(tmp_path / "figures.txt", HELD))]) == 0
    assert "pm_deg = 72.5" in capsys.readouterr().out


@pytest.mark.parametrize("error", [5.01, 12.0, -0.5])
def test_an_operating_point_off_the_transient_fails(error):
    with pytest.raises(MeasurementError, match="operating point"):
        summarise({**HELD, "op_error_mv": error})


def test_the_limit_is_the_one_given():
    assert summarise({**HELD, "op_error_mv": 4.99})["op_error_mv"] == 4.99
    with pytest.raises(MeasurementError):
        summarise({**HELD, "op_error_mv": 2.0}, limit_mv=1.0)


@pytest.mark.parametrize("name", ["op_error_mv", "pm_deg", "gain_db", "ugf_mhz"])
def test_a_missing_figure_fails(name):
    figures = dict(HELD)
    del figures[name]
    with pytest.raises(MeasurementError, match=name):
        summarise(figures)


@pytest.mark.parametrize("name, value", [("pm_deg", 250.0), ("pm_deg", -190.0), ("ugf_mhz", 0.0), ("ugf_mhz", -3.0)])
def test_a_margin_or_crossing_out_of_range_fails(name, value):
    with pytest.raises(MeasurementError):
        summarise({**HELD, name: value})


@pytest.mark.parametrize("text", ["", "pm_deg\n", "pm_deg wide\n", "pm_deg 60 61\n"])
def test_garbled_or_empty_figures_fail(tmp_path, text, capsys):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    assert main([str(path)]) != 0
    assert "error" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.txt")]) != 0
