from pathlib import Path

import pytest

from usvar.measure.records import MeasurementError
from usvar.reports import variant

BASE = """include = "signoff/limits.toml"

[library]
cells = ["usvar_ota"]
schematic = "circuits/{cell}.spice"

[[bench]]
name = "psr"
deck = "benches/psr.sp"

[[cell]]
name = "usvar_ota"
layout = "build/layout/usvar_ota.gds"
extracted = "build/extracted/merged/usvar_ota.spice"

# the macro
[[cell]]
name = "usvar_biquad"
extracted = "build/extracted/merged/usvar_biquad.spice"

[[fault]]
name = "damping_short"
"""


def test_configuration_keeps_library_and_cells_and_replaces_one(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(BASE)
    bench = {"name": "psr_split", "deck": "build/psr_split.sp", "post": "python3 benches/psr.py", "minutes": 30}
    text = variant.configuration(tmp_path / "out.toml", [bench], {"usvar_biquad": {"extracted": "split.spice", "schematic": ["a.spice", "b.spice"]}},
                                 base=base).read_text()
    assert text.startswith('include = "signoff/limits.toml"')
    assert 'extracted = "build/extracted/merged/usvar_ota.spice"' in text
    assert 'extracted = "split.spice"\nschematic = ["a.spice", "b.spice"]' in text
    assert "usvar_biquad.spice" not in text
    assert 'name = "psr_split"' in text and "minutes = 30" in text
    assert "damping_short" not in text and 'name = "psr"\n' not in text and "# the macro" not in text


def test_configuration_refuses_a_base_without_limits(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(BASE.replace('include = "signoff/limits.toml"\n', ""))
    with pytest.raises(MeasurementError):
        variant.configuration(tmp_path / "out.toml", [], base=base)


def test_patched_needs_exactly_one_copy():
    assert variant.patched("a b a", "b", "c") == "a c a"
    for text in ("a a", "b b"):
        with pytest.raises(MeasurementError):
            variant.patched(text, "b", "c")


def test_runs_and_holds(tmp_path):
    for name in ("typical_sample_1", "typical_sample_2"):
        (tmp_path / name).mkdir()
    (tmp_path / "typical_sample_1" / "run.sp").write_text("xdut a b usvar_biquad\nvclean vdd_clean 0 {vdd}\n")
    assert variant.runs(tmp_path, "typical", 2) == [tmp_path / "typical_sample_1", tmp_path / "typical_sample_2"]
    with pytest.raises(MeasurementError):
        variant.runs(tmp_path, "typical", 3)
    assert variant.holds(tmp_path / "typical_sample_1", "vclean vdd_clean 0 {vdd}")
    assert not variant.holds(tmp_path / "typical_sample_1", "vclean vdd_clean")
    with pytest.raises(MeasurementError):
        variant.holds(tmp_path / "typical_sample_2", "xdut")


def test_seeded_runs_number_as_signoff_does(tmp_path):
    for name in ("slow_cold_sample_20001", "slow_cold_sample_20002", "slow_cold_sample_1"):
        (tmp_path / name).mkdir()
    assert variant.seeded_runs(tmp_path, "slow_cold", 2, 2) == [tmp_path / "slow_cold_sample_20001",
                                                               tmp_path / "slow_cold_sample_20002"]
    with pytest.raises(MeasurementError):
        variant.seeded_runs(tmp_path, "slow_cold", 2, 3)
    with pytest.raises(MeasurementError):
        variant.seeded_runs(tmp_path, "slow_cold", 3, 2)


def test_stopped_finds_the_stop_and_needs_a_log(tmp_path):
    ended, stopped, unrun = (tmp_path / name for name in ("ended", "stopped", "unrun"))
    for run in (ended, stopped, unrun):
        run.mkdir()
    (ended / "run.log").write_text("Initial Transient Solution\nvdd_mean = 1.19982\n")
    (stopped / "run.log").write_text('Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 6.1e-05, '
                                     'timestep = 1.25e-19: trouble with node "vdd"\ntran simulation(s) aborted\n')
    assert variant.stopped(ended) is None
    assert "trouble with node \"vdd\"" in variant.stopped(stopped)
    with pytest.raises(MeasurementError):
        variant.stopped(unrun)


def test_simulate_passes_its_own_folder(tmp_path, monkeypatch):
    commands = []
    monkeypatch.setattr(variant.subprocess, "run", lambda command, **options: commands.append(command) or type("Done", (), {"returncode": 1})())
    status, folder = variant.simulate(Path("build/dev/psr_floor.toml"), "psr_floor", "typical,slow_cold", 5, 2, 2, out=tmp_path / "out")
    assert status == 1 and folder == tmp_path / "out" / "spec" / "psr_floor"
    assert commands[0][:4] == ["signoff", "sim", "build/dev/psr_floor.toml", "psr_floor"]
    assert commands[0][commands[0].index("--out") + 1] == str(tmp_path / "out")
    assert commands[0][commands[0].index("--seed") + 1] == "2" and commands[0][commands[0].index("--corner") + 1] == "typical,slow_cold"


def test_write_draft_keeps_out_of_the_records(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = variant.write_draft("psr_floor", ["Recorded at commit abc"], ["typical 0.001"])
    assert path == Path("build/records/psr_floor.txt")
    assert path.read_text() == "# Recorded at commit abc\ntypical 0.001\n"
    assert not (tmp_path / "doc").exists()


def test_publish_writes_a_whole_run_to_the_records_and_a_part_to_a_draft(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc" / "runs").mkdir(parents=True)
    assert variant.publish("psr_floor", ["Pass"], ["typical 0.001"], True) == Path("doc/runs/psr_floor.txt")
    assert variant.publish("psr_floor", ["Pass"], ["typical 0.002"], False) == Path("build/records/psr_floor.txt")
    assert Path("doc/runs/psr_floor.txt").read_text() == "# Pass\ntypical 0.001\n"
    assert Path("build/records/psr_floor.txt").read_text() == "# Pass\ntypical 0.002\n"
    assert "typical 0.001" in capsys.readouterr().out
