import pytest

from usvar.measure.records import MeasurementError
from usvar.reports.strays import main, moves


def write(path, f0, q):
    path.write_text(f"note: a line the post printed\nf0_khz = {f0}\nq = {q}\n")
    return path


def test_moves_in_percent():
    found = moves({"f0_khz": 36.6, "q": 10.0}, {"f0_khz": 36.6183, "q": 10.02})
    assert found == pytest.approx({"f0_move_pct": 0.05, "q_move_pct": 0.2}, rel=1e-6)


def test_a_missing_figure_fails():
    with pytest.raises(MeasurementError, match="with strays gave no q"):
        moves({"f0_khz": 36.6, "q": 10.0}, {"f0_khz": 36.6})


def test_small_moves_pass(tmp_path, capsys):
    assert main([str(write(tmp_path / "a.log", 36.6, 10.0)), str(write(tmp_path / "b.log", 36.601, 10.01))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "stray-insensitive"


@pytest.mark.parametrize("f0, q", [(36.63, 10.0), (36.6, 10.06)])
def test_a_move_past_its_bound_fails(tmp_path, capsys, f0, q):
    assert main([str(write(tmp_path / "a.log", 36.6, 10.0)), str(write(tmp_path / "b.log", f0, q))]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("error:")


def test_an_unreadable_log_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log"), str(write(tmp_path / "b.log", 36.6, 10.0))]) == 1
    assert "error:" in capsys.readouterr().err
