import subprocess

import pytest

from conftest import ROOT
from usvar.measure.records import MeasurementError, finish, process_seconds

SCRIPT = ROOT / "benches" / "cpu.sh"


def test_user_and_system_time_add_up(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("user_s 12.5\nsystem_s 0.75\n")
    assert process_seconds(path) == pytest.approx(13.25)


@pytest.mark.parametrize("text", ["user_s 12.5\n", "system_s 1\n", "user_s -1\nsystem_s 1\n", "user_s x\nsystem_s 1\n",
                                  "Total analysis time (seconds) = 20\n", ""])
def test_a_partial_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "cpu.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        process_seconds(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        process_seconds(tmp_path / "cpu.txt")


def test_finish_prints_cpu_only_after_the_figures_stand(tmp_path, capsys):
    (tmp_path / "cpu.txt").write_text("user_s 2\nsystem_s 1\n")
    assert finish(tmp_path, 2) == 2
    assert "cpu_s" not in capsys.readouterr().out
    assert finish(tmp_path, 0) == 0
    assert "cpu_s = 3" in capsys.readouterr().out


def test_finish_fails_without_the_record(tmp_path, capsys):
    assert finish(tmp_path, 0) == 2
    assert "error" in capsys.readouterr().err


def test_the_script_reads_the_ngspice_process_that_calls_it(tmp_path):
    # A busy loop of about a second of CPU inside ngspice, so the record must show it.
    (tmp_path / "busy.sp").write_text(
        "* process time\nr1 a 0 1k\nv1 a 0 sin(0 1 1meg)\n.tran 1n 300u\n"
        f".control\nrun\nshell sh {SCRIPT}\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "busy.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    seconds = process_seconds(tmp_path / "cpu.txt")
    assert 0.05 < seconds < 60


def test_the_script_fails_outside_ngspice(tmp_path):
    result = subprocess.run(["sh", str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "cpu.txt").exists()
