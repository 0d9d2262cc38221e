import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from usvar import overload
from usvar.poles import pole_from_response
from usvar.records import MeasurementError

BURST_END = 54.645e-6
FIT_START = 63.345e-6
STOP = 118.6e-6
TIME = np.arange(0, 119e-6, 0.01e-6)


def damped(f0=36.6e3, q=10.0, amplitude=0.4, phase=0.3):
    radius, angle = pole_from_response(f0, q, 1e6)
    cycles = TIME / 1e-6
    return amplitude * radius**cycles * np.cos(angle * cycles + phase)


def record(departures=None, v1=None, f0=36.6e3, q=10.0):
    """Every signal on its linear track, plus the departures given as (start, end, volts) by name."""
    signals = {"v1": damped(f0, q) if v1 is None else v1, "v2": damped(f0, q, 0.55, -1.2)}
    rest = {"fold": 0.265, "boost": 0.536}
    slope = {"fold": 0.0006, "boost": -0.02}
    for name, driver in overload.DRIVER.items():
        group = "fold" if name.startswith("fold") else "boost"
        sign = 1 if name.endswith("p") else -1
        signals[name] = rest[group] + sign * slope[group] * signals[driver]
    signals["vcn1"] = signals["vcn2"] = np.full_like(TIME, 0.262)
    for name, (start, end, volts) in (departures or {}).items():
        signals[name] = signals[name] + np.where((TIME >= start) & (TIME < end), volts, 0.0)
    return np.column_stack([part for name in overload.SIGNALS for part in (TIME, signals[name])])


def recover(table):
    return overload.recovery(table, BURST_END, FIT_START, STOP)


BURST = {"boost2p": (0, 40e-6, -0.5)}


# Known answers

def test_linear_record_recovers_when_the_departure_ends():
    # last sample inside the departure is at 59.99 us, so 60.49 us is the first recovered one
    found = recover(record({**BURST, "boost2p": (0, 60.2e-6, 0.1)}))
    assert found["recovery_us"] == pytest.approx(60.49 - 54.645, abs=1e-6)
    assert found["boost_us"] == pytest.approx(60.49 - 54.645, abs=1e-6)
    assert found["fold_us"] == 0
    assert found["linear_us"] == 0
    assert found["boost_departure_mv"] == pytest.approx(100, rel=1e-6)
    assert found["f0_khz"] == pytest.approx(36.6, rel=1e-6)
    assert found["q"] == pytest.approx(10.0, rel=1e-6)


def test_start_state_is_left_at_the_first_end_of_phase_near_the_bias():
    found = recover(record({**BURST, "fold2n": (0, 1.2e-6, 0.7), "fold1p": (0, 0.8e-6, 0.4)}))
    assert found["start_us"] == pytest.approx(1.49)
    assert recover(record(BURST))["start_us"] == pytest.approx(0.49)


def test_start_state_never_left_fails():
    with pytest.raises(MeasurementError, match="before the burst ended"):
        recover(record({**BURST, "fold1n": (0, 60e-6, 0.5)}))


def test_fitted_ring_down_follows_the_record():
    found = recover(record(BURST, f0=36.2e3, q=9.4))
    assert found["f0_khz"] == pytest.approx(36.2, rel=1e-6)
    assert found["q"] == pytest.approx(9.4, rel=1e-6)
    assert found["recovery_us"] == 0


@pytest.mark.parametrize("volts", [-0.6, 0.6])
def test_latched_fold_node_of_either_sign_counts(volts):
    found = recover(record({**BURST, "fold1n": (30e-6, 57.3e-6, volts)}))
    assert found["fold_us"] == pytest.approx(57.49 - 54.645, abs=1e-6)
    assert found["recovery_us"] == pytest.approx(57.49 - 54.645, abs=1e-6)
    assert found["fold_departure_mv"] == pytest.approx(600, rel=1e-6)


def test_latest_of_two_nodes_counts_in_both_orders():
    early, late = (0, 56.2e-6, -0.4), (0, 61.2e-6, 0.05)
    for pair in ({"boost1p": early, "boost2n": late}, {"boost1p": late, "boost2n": early}):
        found = recover(record(pair))
        assert found["recovery_us"] == pytest.approx(61.49 - 54.645, abs=1e-6)


def test_latest_of_the_groups_counts():
    found = recover(record({**BURST, "fold2p": (30e-6, 58.2e-6, 0.3), "boost1n": (0, 56.2e-6, -0.5)}))
    assert found["fold_us"] == pytest.approx(58.49 - 54.645, abs=1e-6)
    assert found["boost_us"] == pytest.approx(56.49 - 54.645, abs=1e-6)
    assert found["recovery_us"] == pytest.approx(58.49 - 54.645, abs=1e-6)


@pytest.mark.parametrize("name, tolerance", [("fold1p", overload.FOLD_TOLERANCE_V),
                                             ("boost2n", overload.BOOST_TOLERANCE_V)])
def test_tolerance_is_held_within_a_factor_of_two(name, tolerance):
    inside = recover(record({**BURST, name: (0, 60.2e-6, 0.7 * tolerance)}))
    outside = recover(record({**BURST, name: (0, 60.2e-6, 1.4 * tolerance)}))
    assert inside["recovery_us"] == 0
    assert outside["recovery_us"] == pytest.approx(60.49 - 54.645, abs=1e-6)


def test_output_off_its_linear_ring_down_is_not_recovered():
    v1 = damped() + np.where(TIME < 59.7e-6, 2e-3, 0.0)
    found = recover(record(BURST, v1=v1))
    assert found["linear_us"] == pytest.approx(60.49 - 54.645, abs=1e-6)
    assert found["recovery_us"] == pytest.approx(60.49 - 54.645, abs=1e-6)
    small = recover(record(BURST, v1=damped() + np.where(TIME < 59.7e-6, 0.2e-3, 0.0)))
    assert small["linear_us"] == 0


def test_linear_track_of_the_output_is_not_a_departure():
    # the booster outputs swing 11 mV with the outputs here, which the rest fit removes
    found = recover(record(BURST))
    assert found["boost_us"] == 0


# Failures

def test_booster_latched_to_the_end_fails():
    with pytest.raises(MeasurementError, match="rest -500 mV apart"):
        recover(record({"boost1p": (0, 200e-6, -0.5)}))


@pytest.mark.parametrize("volts", [0.03, -0.03])
def test_fold_nodes_off_the_bias_to_the_end_fail(volts):
    with pytest.raises(MeasurementError, match="from VCN"):
        recover(record({**BURST, "fold2p": (0, 200e-6, volts), "fold2n": (0, 200e-6, volts)}))


def test_burst_that_overloads_nothing_fails():
    with pytest.raises(MeasurementError, match="did not overload"):
        recover(record())


def test_departure_only_at_the_start_is_not_an_overload():
    with pytest.raises(MeasurementError, match="did not overload"):
        recover(record({"fold1p": (0, 20e-6, 0.7)}))


def test_departure_in_the_fit_window_fails():
    with pytest.raises(MeasurementError, match="does not track"):
        recover(record({**BURST, "fold2n": (95e-6, 200e-6, 0.01)}))


@pytest.mark.parametrize("columns", [22, 26])
def test_wrong_column_count_fails(columns):
    table = record(BURST)
    table = table[:, :columns] if columns < table.shape[1] else np.column_stack([table, table[:, :2]])
    with pytest.raises(MeasurementError, match="pairs"):
        recover(table)


def test_short_record_fails():
    table = record(BURST)
    with pytest.raises(MeasurementError, match="before the stop"):
        recover(table[TIME < 100e-6])


def test_windows_out_of_order_fail():
    with pytest.raises(MeasurementError, match="order"):
        overload.recovery(record(BURST), FIT_START, BURST_END, STOP)


def test_recovery_needs_a_finite_record():
    with pytest.raises(MeasurementError, match="non-finite"):
        overload.recovered_at(np.arange(4.0), np.array([0, np.nan, 0, 0]), 0.1, 0.0)


# Command line

def arguments(path):
    return (path, "--burst-end", BURST_END, "--fit-start", FIT_START, "--stop", STOP)


def write(name, table):
    return write_wrdata(name, table[:, 0], *table[:, 1::2].T)


def test_cli_prints_recovery_and_fit():
    path = write("generated_overload.txt", record({**BURST, "boost2p": (0, 60.2e-6, 0.1)}))
    done = run_module("usvar.overload", *arguments(path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["recovery_us"] == pytest.approx(60.49 - 54.645, abs=1e-5)
    assert found["q"] == pytest.approx(10.0, rel=1e-5)


def test_cli_late_recovery_prints_its_figure_and_fails():
    path = write("generated_overload_late.txt", record({"boost2p": (0, 66.2e-6, 0.1)}))
    done = run_module("usvar.overload", *arguments(path))
    assert done.returncode == 2
    assert figures(done.stdout)["recovery_us"] == pytest.approx(66.49 - 54.645, abs=1e-5)
    assert "after the ring-down fit began" in done.stderr
    assert "q" not in figures(done.stdout)


def test_cli_latched_to_the_end_fails():
    path = write("generated_overload_stuck.txt", record({"boost2p": (0, 200e-6, -0.5)}))
    done = run_module("usvar.overload", *arguments(path))
    assert done.returncode == 2
    assert "not at its operating point" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "time_reversed.txt"])
def test_cli_bad_files_fail(cases, name):
    done = run_module("usvar.overload", *arguments(cases / name))
    assert done.returncode == 2
    assert done.stderr.startswith("error: ")
    assert done.stdout == ""


# Latched starts

VDD, VCMO, VCMI = 1.08, 0.54, 0.30


def rail_record(output_ends=(25e-6, 25e-6), summing_ends=(31e-6, 31e-6), start="bottom", offsets=(0.003, -0.004)):
    """Nets at their latched start until each integrator's given end, then at rest with small offsets."""
    signals = {"vdd": np.full_like(TIME, VDD), "vcmo": np.full_like(TIME, VCMO), "vcmi": np.full_like(TIME, VCMI)}
    rail = 0.0 if start == "bottom" else VDD
    for stage, (outputs, end) in enumerate(((("outp", "outn"), output_ends[0]), (("lpp", "lpn"), output_ends[1]))):
        for side, name in zip((0.25, -0.25), outputs):
            signals[name] = np.where(TIME < end, rail, VCMO + offsets[0] + side)
    for stage, end in zip((1, 2), summing_ends):
        for side, name in zip((0.001, -0.001), (f"x{stage}p", f"x{stage}n")):
            signals[name] = np.where(TIME < end, 0.0 if start == "bottom" else VCMI, VCMI + offsets[1] + side)
        signals[f"cmc{stage}"] = np.where(TIME < end, VDD if start == "bottom" else 0.5, 0.45)
    return np.column_stack([part for name in overload.RAIL_SIGNALS for part in (TIME, signals[name])])


def test_bottom_rail_start_is_timed_by_its_slower_group():
    found = overload.rail_exit(rail_record(), "bottom", STOP)
    assert found["rail_output_us"] == pytest.approx(25.49)
    assert found["rail_summing_us"] == pytest.approx(31.49)
    assert found["rail_us"] == pytest.approx(31.49)
    assert found["rail_output_start_mv"] == pytest.approx(1e3 * VCMO)
    assert found["rail_summing_start_mv"] == pytest.approx(1e3 * VCMI)


@pytest.mark.parametrize("ends", [(4e-6, 27e-6), (27e-6, 4e-6)])
def test_slower_integrator_counts_in_both_orders(ends):
    found = overload.rail_exit(rail_record(output_ends=ends, summing_ends=ends), "bottom", STOP)
    assert found["rail_output_us"] == pytest.approx(27.49)
    assert found["rail_us"] == pytest.approx(27.49)


@pytest.mark.parametrize("offset, settled", [(0.015, True), (-0.015, True), (0.030, False), (-0.030, False)])
def test_common_mode_tolerance_of_either_sign(offset, settled):
    table = rail_record(offsets=(offset, 0.0))
    if settled:
        assert overload.rail_exit(table, "bottom", STOP)["rail_output_us"] == pytest.approx(25.49)
    else:
        with pytest.raises(MeasurementError, match="output common modes are still"):
            overload.rail_exit(table, "bottom", STOP)


def test_top_rail_start_is_checked_at_its_own_rail():
    table = rail_record(output_ends=(1.2e-6, 1.7e-6), summing_ends=(0, 0), start="top")
    found = overload.rail_exit(table, "top", STOP)
    assert found["rail_output_us"] == pytest.approx(1.99)
    with pytest.raises(MeasurementError, match="not the bottom rail"):
        overload.rail_exit(table, "bottom", STOP)
    with pytest.raises(MeasurementError, match="not the top rail"):
        overload.rail_exit(rail_record(), "top", STOP)


def test_rail_record_that_is_short_or_wrong_fails():
    with pytest.raises(MeasurementError, match="before the stop"):
        overload.rail_exit(rail_record(), "bottom", 130e-6)
    with pytest.raises(MeasurementError, match="time and value pairs"):
        overload.rail_exit(rail_record()[:, :-2], "bottom", STOP)
    with pytest.raises(MeasurementError, match="no latched start"):
        overload.rail_exit(rail_record(), "middle", STOP)
    with pytest.raises(MeasurementError, match="summing common modes are still"):
        overload.rail_exit(rail_record(summing_ends=(31e-6, 200e-6)), "bottom", STOP)


def test_cli_notes_a_start_later_than_the_bound():
    path = write("generated_overload_rail.txt", rail_record())
    done = run_module("usvar.overload", "rail", path, "--rail", "bottom", "--stop", STOP)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert figures("\n".join(line for line in lines if " = " in line))["rail_us"] == pytest.approx(31.49)
    assert lines[-1] == "note: the common modes left the railed start 31.49 us after it, later than the 8.7 us overload bound"
    path = write("generated_overload_rail_fast.txt", rail_record(output_ends=(1e-6, 1e-6), summing_ends=(2e-6, 2e-6)))
    done = run_module("usvar.overload", "rail", path, "--rail", "bottom", "--stop", STOP)
    assert done.returncode == 0 and "note:" not in done.stdout


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "time_reversed.txt"])
def test_cli_rail_bad_files_fail(cases, name):
    done = run_module("usvar.overload", "rail", cases / name, "--rail", "bottom", "--stop", STOP)
    assert done.returncode == 2
    assert done.stderr.startswith("error: ")


# Linear tracks of the fold nodes and boosters

def alternating(table, name, volts):
    """A departure of +-volts on one node that changes sign every clock period."""
    table = table.copy()
    column = 2 * overload.SIGNALS.index(name) + 1
    table[:, column] += volts * (-1.0) ** np.floor(table[:, 0] / 1e-6 + 1e-9)
    return table


def test_linear_tracks_leave_no_misfit():
    found = overload.linearity(record(), FIT_START, STOP)
    assert found["misfit_ratio"] < 1e-6
    assert found["v2_window_mvpp"] > found["v1_window_mvpp"] > 0


@pytest.mark.parametrize("name, volts, ratio", [("boost2n", 0.008, 1.6), ("boost1p", 0.002, 0.4),
                                                ("fold2p", 0.0025, 2.0), ("fold1n", 0.0005, 0.4)])
def test_misfit_against_its_own_tolerance(name, volts, ratio):
    found = overload.linearity(alternating(record(), name, volts), FIT_START, STOP)
    assert found[f"misfit_{name}_mv"] == pytest.approx(1e3 * volts, rel=0.1)
    assert found["misfit_ratio"] == pytest.approx(ratio, rel=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_misfit_in_both_orders(order):
    first, second = [("boost2n", 0.003), ("boost2p", 0.009)][::order]
    table = alternating(alternating(record(), *first), *second)
    assert overload.linearity(table, FIT_START, STOP)["misfit_ratio"] == pytest.approx(1.8, rel=0.1)


def test_linearity_agrees_with_the_recovery_criterion():
    table = alternating(record(BURST), "boost2n", 0.016)
    with pytest.raises(MeasurementError, match="boost2n does not track"):
        recover(table)
    assert overload.linearity(table, FIT_START, STOP)["misfit_ratio"] > 1


def test_cli_linearity_notes_a_misfit(cases):
    path = write("generated_overload_linearity.txt", alternating(record(), "boost2n", 0.016))
    done = run_module("usvar.overload", "linearity", path, "--fit-start", FIT_START, "--stop", STOP)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1].startswith("note: a node is further off")
    done = run_module("usvar.overload", "linearity", cases / "garbled.txt", "--fit-start", FIT_START, "--stop", STOP)
    assert done.returncode == 2 and done.stderr.startswith("error: ")
    done = run_module("usvar.overload", "linearity", path, "--fit-start", FIT_START, "--stop", 130e-6)
    assert done.returncode == 2 and "before the stop" in done.stderr
