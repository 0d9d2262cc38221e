import pytest

from usvar.measure.records import MeasurementError
from usvar.measure.stimulus import check, main, meant


def write_levels(path, **means):
    path.write_text("".join(f"{name} {value}\n" for name, value in means.items()))
    return path


def test_levels_follow_the_supply():
    assert meant(1.08) == pytest.approx({"vdd": 1.08, "vcmo": 0.54, "vcmi": 0.30})


def test_means_within_one_percent_pass(tmp_path, capsys):
    path = write_levels(tmp_path / "levels.txt", vdd=1.1985, vcmo=0.6051, vcmi=0.2991)
    assert main([str(path), "--vdd", "1.2"]) == 0
    assert "vdd_mean_v = 1.1985" in capsys.readouterr().out


@pytest.mark.parametrize("name, value", [("vdd", 1.187), ("vdd", 1.213), ("vcmo", 0.593), ("vcmi", 0.304)])
def test_a_level_just_over_one_percent_off_fails(name, value):
    measured = {"vdd": 1.2, "vcmo": 0.6, "vcmi": 0.3, name: value}
    with pytest.raises(MeasurementError, match=name):
        check(measured, meant(1.2))


def test_an_unpowered_bench_fails(tmp_path, capsys):
    # a SIN source with its offset in the dc field sits near 0 V in a transient
    path = write_levels(tmp_path / "levels.txt", vdd=0.0003, vcmo=0.00015, vcmi=0.3)
    assert main([str(path), "--vdd", "1.2"]) != 0
    assert "vdd averaged" in capsys.readouterr().err


def test_supply_comes_from_the_environment(tmp_path, monkeypatch):
    path = write_levels(tmp_path / "levels.txt", vdd=1.32, vcmo=0.66, vcmi=0.3)
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert main([str(path)]) == 0
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert main([str(path)]) != 0


def test_no_supply_at_all_fails(tmp_path, monkeypatch):
    path = write_levels(tmp_path / "levels.txt", vdd=1.2, vcmo=0.6, vcmi=0.3)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main([str(path)]) != 0


def test_only_the_named_nodes_are_needed(tmp_path):
    path = write_levels(tmp_path / "levels.txt", vdd=1.2)
    assert main([str(path), "--vdd", "1.2", "--nodes", "vdd"]) == 0
    assert main([str(path), "--vdd", "1.2"]) != 0


@pytest.mark.parametrize("text", ["", "vdd\n", "vdd high\n", "vdd 1.2 1.3\n", "vdd nan\n"])
def test_garbled_or_empty_levels_fail(tmp_path, text, capsys):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    assert main([str(path), "--vdd", "1.2", "--nodes", "vdd"]) != 0
    assert "error" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.txt"), "--vdd", "1.2"]) != 0
