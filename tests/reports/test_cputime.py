import pytest

from conftest import run_module
from usvar.reports.cputime import against_reference, gather, shell_seconds, table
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


def test_times_adds_the_shell_and_its_children(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text("0m1.500s 0m0.250s\n152m3.250s 2m24.000s\n")
    assert shell_seconds(path) == pytest.approx(1.75 + 9123.25 + 144)


@pytest.mark.parametrize("text", ["", "0m1.5s 0m0.2s\n", "0m1.5s 0m0.2s\n1m2s\n", "0m1.5s 0m0.2s\nuser 1m2s 0m1s\n",
                                  "0m1.5s 0m0.2s\n1m2s 0m1s\n3m0s 0m0s\n"])
def test_a_partial_or_garbled_times_fails(tmp_path, text):
    path = tmp_path / "times.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        shell_seconds(path)
    with pytest.raises(MeasurementError):
        shell_seconds(tmp_path / "none.txt")


def test_the_ratio_is_taken_against_the_median_run():
    groups = {"usvar/spec/ringdown": [90.0, 120.0, 80.0], "usvar/spec/psr": [1.0]}
    ratio, median, count = against_reference(9000.0, groups, "usvar/spec/ringdown")
    assert (ratio, median, count) == (100.0, 90.0, 3)
    groups["usvar/spec/ringdown"] = [80.0, 120.0, 90.0, 100.0]
    assert against_reference(9500.0, groups, "usvar/spec/ringdown")[:2] == (100.0, 95.0)
    with pytest.raises(MeasurementError, match="no run of usvar/spec/carrier"):
        against_reference(9000.0, groups, "usvar/spec/carrier")


def test_cli_with_times(tmp_path):
    make_run(tmp_path / "usvar", "spec/ringdown/typical", "cpu_s = 100\n")
    make_run(tmp_path / "usvar", "spec/ringdown/slow_cold", "cpu_s = 80\n")
    (tmp_path / "times.txt").write_text("0m0.000s 0m0.000s\n150m0.000s 0m0.000s\n")
    done = run_module("usvar.reports.cputime", tmp_path / "usvar", "--times", tmp_path / "times.txt")
    assert done.returncode == 0, done.stderr
    assert "ci_cpu_min = 150" in done.stdout
    assert "reference_median_s = 90" in done.stdout
    assert "ci_cpu_ratio = 100" in done.stdout
    (tmp_path / "times.txt").write_text("150m0.000s\n")
    assert run_module("usvar.reports.cputime", tmp_path / "usvar", "--times", tmp_path / "times.txt").returncode != 0


def test_cli_compares_the_ratio_with_the_budget(tmp_path):
    make_run(tmp_path / "usvar", "spec/ringdown/typical", "cpu_s = 60\n")
    (tmp_path / "times.txt").write_text("0m0.000s 0m0.000s\n130m30.000s 0m0.000s\n")
    over = run_module("usvar.reports.cputime", tmp_path / "usvar", "--times", tmp_path / "times.txt", "--budget", "130")
    assert over.returncode == 0, over.stderr
    assert "note: 130.5 median runs, over the budget of 130" in over.stdout
    (tmp_path / "times.txt").write_text("0m0.000s 0m0.000s\n129m30.000s 0m0.000s\n")
    under = run_module("usvar.reports.cputime", tmp_path / "usvar", "--times", tmp_path / "times.txt", "--budget", "130")
    assert under.returncode == 0, under.stderr
    assert "ci_cpu_ratio = 129.5" in under.stdout
    assert "note: 129.5 median runs, within the budget of 130" in under.stdout
