import pytest

from usvar.measure.driver import main, summarise
from usvar.measure.records import MeasurementError

RUN = {"lead1_ns": 6.68, "lead2_ns": 6.68, "gap_ns": 17.3, "edge_ns": 1.84, "skew_ns": -0.12}


def test_figures_pass_through_with_gap_first(tmp_path, capsys):
    path = tmp_path / "figures.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in RUN.items()))
    assert main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "gap_ns = 17.3"
    assert "skew_ns = -0.12" in lines


@pytest.mark.parametrize("name", list(RUN))
def test_a_missing_figure_fails(name):
    figures = dict(RUN)
    del figures[name]
    with pytest.raises(MeasurementError, match=name):
        summarise(figures)


def test_a_bench_that_wrote_nothing_fails(tmp_path, capsys):
    assert main([str(tmp_path / "figures.txt")]) == 2
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("edge", [0.0, -1.3])
def test_an_edge_that_is_not_positive_fails(edge):
    with pytest.raises(MeasurementError, match="edge"):
        summarise({**RUN, "edge_ns": edge})
