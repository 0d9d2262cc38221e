import pytest

from conftest import run_module
from usvar.reports.cputime import gather, table
from usvar.measure.records import MeasurementError


def make_run(root, path, text, name="post.log"):
    folder = root / path
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_runs_are_summed_by_bench(tmp_path):
    root = tmp_path / "usvar"
    make_run(root, "spec/psr/typical_sample_1", "rejection_db = 60\ncpu_s = 250\n")
    make_run(root, "spec/psr/typical_sample_2", "cpu_s = 230.5\n")
    make_run(root, "spec/noise/typical", "noise_uvrms = 99\ncpu_s = 110\n", name="command.log")
    make_run(root, "spec/ota/typical", "error: op failed\n")
    groups, missing = gather([root])
    assert groups == {"usvar/spec/psr": [250.0, 230.5], "usvar/spec/noise": [110.0]}
    assert missing == ["usvar/spec/ota/typical"]
    text = table(groups, missing)
    assert "| usvar/spec/psr | 2 | 230 to 250 | 8.0 |" in text
    assert "| all | 3 | | 9.8 |" in text
    assert "no cpu_s printed: usvar/spec/ota/typical" in text


def test_an_empty_or_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a sign-off run folder"):
        gather([tmp_path / "none"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasurementError, match="no run printed cpu_s"):
        gather([tmp_path / "empty"])


def test_cli(tmp_path):
    make_run(tmp_path / "usvar", "spec/ringdown/typical", "cpu_s = 120\n")
    done = run_module("usvar.reports.cputime", tmp_path / "usvar")
    assert done.returncode == 0, done.stderr
    assert "| usvar/spec/ringdown | 1 | 120 to 120 | 2.0 |" in done.stdout
    assert run_module("usvar.reports.cputime", tmp_path / "none").returncode != 0
