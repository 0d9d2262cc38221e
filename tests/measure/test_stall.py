import numpy as np
import pytest

from conftest import run_module, write_wrdata
from usvar.measure.records import MeasurementError
from usvar.measure.stall import stall

TIME = np.concatenate([np.linspace(0, 48e-6, 4801), 48e-6 + np.array([2e-11, 3e-11])])


def test_fastest_node_first_in_both_orders():
    slow = 0.3 + 1e3 * TIME
    fast = np.where(TIME > 48e-6, 0.5 - 2e6 * (TIME - 48e-6), 0.5)
    for names, columns in ((["slow", "fast"], [slow, fast]), (["fast", "slow"], [fast, slow])):
        table = np.column_stack([part for column in columns for part in (TIME, column)])
        summary, nodes = stall(table, names)
        assert [node[0] for node in nodes] == ["fast", "slow"]
        assert nodes[0][2] == pytest.approx(-2.0, rel=1e-6)
        assert nodes[1][2] == pytest.approx(1e-3, rel=1e-6)
        assert nodes[0][3] == pytest.approx(0.5)
        assert summary["stop_us"] == pytest.approx(48.00003)
        assert summary["last_step_s"] == pytest.approx(1e-11, rel=1e-6)
        assert summary["step_before_s"] == pytest.approx(2e-11, rel=1e-6)


def test_value_before_the_stop():
    ramp = 1e4 * TIME
    summary, nodes = stall(np.column_stack([TIME, ramp]), ["ramp"], before=2e-6)
    assert nodes[0][1] == pytest.approx(0.48, rel=1e-6)
    assert nodes[0][3] == pytest.approx(0.46, rel=1e-5)


def test_names_must_match_the_columns():
    with pytest.raises(MeasurementError, match="pairs"):
        stall(np.column_stack([TIME, TIME, TIME, TIME]), ["one"])


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="shorter"):
        stall(np.column_stack([TIME[:50], TIME[:50]]), ["one"])


def test_repeated_time_point_fails():
    time = TIME.copy()
    time[-1] = time[-2]
    with pytest.raises(MeasurementError, match="order"):
        stall(np.column_stack([time, time]), ["one"])


def test_cli_prints_the_table():
    path = write_wrdata("generated_stall.txt", TIME, 0.3 + 1e3 * TIME)
    done = run_module("usvar.measure.stall", path, "--names", "fold")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "stop_us = 48.00003"
    assert done.stdout.splitlines()[-1].startswith("fold 0.34800 0.001 ")


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "time_reversed.txt"])
def test_cli_bad_files_fail(cases, name):
    done = run_module("usvar.measure.stall", cases / name, "--names", "fold")
    assert done.returncode == 2
    assert done.stderr.startswith("error: ")
