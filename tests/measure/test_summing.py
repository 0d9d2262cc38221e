import numpy as np
import pytest

from conftest import CASES, figures, run_module, write_wrdata
from usvar.measure import summing
from usvar.measure.records import MeasurementError, read_wrdata

TIME = np.linspace(0.0, 20e-6, 201)


def settled(**moved):
    """Every node at VCMI, each one named moved by its volts from 10 us on."""
    columns = [np.full_like(TIME, 0.3) + np.where(TIME >= 10e-6, moved.get(name, 0.0), 0.0)
               for name in summing.NODES]
    return np.column_stack([part for column in (*columns, np.full_like(TIME, 0.3))
                            for part in (TIME, column)])


# Known answers

def test_case_file_gives_the_farthest_node_with_its_sign():
    table = read_wrdata(CASES / "summing_settled.txt")
    found = summing.offsets(table, 1.5e-6)
    assert found == pytest.approx({"x1p": 4.0, "x1n": -8.0, "x2p": 0.0, "x2n": -5.0}, abs=1e-9)
    assert summing.check(table, 1.5e-6) == pytest.approx({"summing_start_mv": -8.0}, abs=1e-9)


def test_node_is_read_at_the_instant_not_after_it():
    table = settled(x2p=0.05)
    assert summing.check(table, 9.9e-6)["summing_start_mv"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError, match="X2P lies 50 mV"):
        summing.check(table, 10e-6)


def test_offset_is_against_vcmi_not_zero():
    table = settled()
    table[:, 2 * summing.SIGNALS.index("vcmi") + 1] = 0.34
    with pytest.raises(MeasurementError, match="-40 mV from VCMI"):
        summing.check(table, 15e-6)


# The bound, in both directions on every node

@pytest.mark.parametrize("name", summing.NODES)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_under_the_bound_passes(name, sign):
    found = summing.check(settled(**{name: sign * 0.0199}), 15e-6)
    assert found["summing_start_mv"] == pytest.approx(sign * 19.9, abs=1e-6)


@pytest.mark.parametrize("name", summing.NODES)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_over_the_bound_fails(name, sign):
    with pytest.raises(MeasurementError, match=f"{name.upper()} lies"):
        summing.check(settled(**{name: sign * 0.0201}), 15e-6)


def test_farthest_of_two_nodes_counts_in_both_orders():
    assert summing.check(settled(x1p=0.012, x2n=-0.015), 15e-6)["summing_start_mv"] == pytest.approx(-15.0)
    assert summing.check(settled(x1p=0.015, x2n=-0.012), 15e-6)["summing_start_mv"] == pytest.approx(15.0)


def test_bound_can_be_given():
    with pytest.raises(MeasurementError, match="more than 5 mV"):
        summing.check(settled(x1n=0.006), 15e-6, bound_mv=5.0)


# Garbled records

def test_instant_outside_the_record_fails():
    with pytest.raises(MeasurementError, match="outside the record"):
        summing.check(settled(), 21e-6)


@pytest.mark.parametrize("table", [settled()[:, :8], np.column_stack([settled(), TIME, TIME])])
def test_wrong_column_count_fails(table):
    with pytest.raises(MeasurementError, match="expected 5 time and value pairs"):
        summing.check(table, 15e-6)


def test_time_out_of_order_fails():
    with pytest.raises(MeasurementError, match="not in order"):
        summing.check(settled()[::-1], 15e-6)


# Command line

def test_cli_prints_the_offset():
    done = run_module("usvar.measure.summing", CASES / "summing_settled.txt", "--at", "1.5e-6")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"summing_start_mv": -8.0}, abs=1e-6)


def test_cli_offset_over_the_bound_fails():
    path = write_wrdata("generated_summing_off.txt", TIME, *settled(x1p=-0.03)[:, 1::2].T)
    done = run_module("usvar.measure.summing", path, "--at", "15e-6")
    assert done.returncode == 2
    assert "X1P lies -30 mV" in done.stderr


@pytest.mark.parametrize("name", ["summing_garbled.txt", "empty.txt", "not_a_number.txt", "absent.txt"])
def test_cli_missing_or_garbled_file_fails(name):
    done = run_module("usvar.measure.summing", CASES / name, "--at", "1.5e-6")
    assert done.returncode == 2
    assert "error" in done.stderr
    assert done.stdout == ""
