import pytest

from usvar.measure.records import MeasurementError
from usvar.reports.closed_loop_range import main, record, runs
from usvar.reports.operating_range import combinations


def sweep(root, bench, figures, skip=(), stop=None, sample=False):
    """Run folders of one bench at the twelve combinations, as signoff sim names them."""
    for combination in combinations():
        name = f"{combination.corner}_temp_{combination.temp:g}_vdd_{combination.vdd:g}" + ("_sample_1" if sample else "")
        if combination in skip:
            continue
        folder = root / bench / name
        folder.mkdir(parents=True)
        if combination == stop:
            (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.65e-05\n")
            continue
        value = figures(combination)
        (folder / "post.log").write_text("".join(f"{key} = {number}\n" for key, number in value.items()))
    return root / bench


def ringdown_figures(combination):
    return {"f0_khz": 36.6 + combination.vdd / 100, "q": 10.0 + combination.temp / 1000, "power_mw": 0.4, "cpu_s": 80}


def test_every_combination_gives_its_row(tmp_path):
    root = sweep(tmp_path, "ringdown", ringdown_figures)
    lines, failed = record({"ringdown": root})
    assert failed == 0
    table = [line for line in lines if line.startswith("| ss | 1.32 | -40 |")]
    assert table == ["| ss | 1.32 | -40 | 36.613 |"]
    assert any(line.startswith("tt 1.08 V 85 C ringdown") and "q = 10.085" in line for line in lines)


def test_a_stopped_or_missing_run_is_recorded_and_counted(tmp_path):
    first, last = combinations()[0], combinations()[-1]
    root = sweep(tmp_path, "ringdown", ringdown_figures, skip=[last], stop=first)
    lines, failed = record({"ringdown": root})
    assert failed == 2
    assert any("Timestep too small" in line and line.startswith(first.label) for line in lines)
    assert any(line == f"{last.label} ringdown: no run" for line in lines)


def test_a_run_without_its_figure_fails(tmp_path):
    root = sweep(tmp_path, "ringdown", lambda combination: {"q": 10.0})
    assert record({"ringdown": root})[1] == 12


def test_the_sample_asked_for_is_read_and_no_other(tmp_path):
    root = sweep(tmp_path, "psr", lambda combination: {"rejection_db": 70.0, "spur_mvpp": 0.006}, sample=True)
    assert record({"psr": root}, {"psr": 1})[1] == 0
    # without the sample every run is another sample's, so none is read
    assert record({"psr": root})[1] == 12
    for combination in combinations():
        name = f"{combination.corner}_temp_{combination.temp:g}_vdd_{combination.vdd:g}_sample_2"
        (root / name).mkdir()
        (root / name / "post.log").write_text("rejection_db = 40\nspur_mvpp = 0.2\n")
    lines, failed = record({"psr": root}, {"psr": 1})
    assert failed == 0 and not any("| 40 |" in line for line in lines)


def test_two_runs_of_one_combination_fail(tmp_path):
    root = sweep(tmp_path, "psr", lambda combination: {"rejection_db": 70.0, "spur_mvpp": 0.006})
    (root / "typical_temp_85.0_vdd_1.32").mkdir()
    with pytest.raises(MeasurementError):
        runs(root)


def test_the_command_writes_the_record_and_fails_on_a_stop(tmp_path):
    root = sweep(tmp_path, "ringdown", ringdown_figures, stop=combinations()[3])
    out = tmp_path / "record.txt"
    assert main([f"ringdown={root}", "--out", str(out), "--title", "Recorded here"]) == 1
    assert out.read_text().startswith("# Recorded here\n| Process |")
    assert main([f"ringdown={tmp_path / 'none'}", "--out", str(out)]) == 2
    with pytest.raises(SystemExit):
        main([f"nobench={root}", "--out", str(out)])
    with pytest.raises(SystemExit):
        main([f"ringdown={root}:0", "--out", str(out)])
