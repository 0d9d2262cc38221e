import math

import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from usvar.measure import settling
from usvar.measure.records import MeasurementError

PERIOD = 1e-6
START = 28e-6
STOP = 33.99e-6
VDD = 1.2

# each output starts to settle once its own late phase has switched in
UPDATE_STARTS = {"v1": 0.527e-6, "v2": 0.027e-6}
UPDATE_ENDS = {"v1": 0.99e-6, "v2": 0.49e-6}


def grid(step=2e-9, tail_step=None):
    """Time points every step, or every tail_step from 100 ns into each half period to just before its edge."""
    time = np.arange(27e-6, 34e-6 + step / 2, step)
    if tail_step is None:
        return time
    offset = np.mod(time, PERIOD / 2)
    coarse = np.arange(27e-6, 34e-6 + tail_step / 2, tail_step)
    return np.union1d(time[(offset < 100e-9) | (offset >= 485e-9)], coarse)


def levels(count, amplitude, phase):
    return amplitude * np.sin(2 * math.pi * np.arange(count) / 27.3 + phase)


def output(time, name, tau, amplitude, phase):
    """Each update an exponential towards the next level, held in the other phase."""
    cycles = np.floor(time / PERIOD).astype(int)
    targets = levels(cycles.max() + 2, amplitude, phase)
    values = np.empty_like(time)
    held = targets[0]
    for cycle in range(cycles.min(), cycles.max() + 1):
        begin = cycle * PERIOD + UPDATE_STARTS[name]
        mine = cycles == cycle
        target = targets[cycle - cycles.min() + 1]
        before = mine & (time < begin)
        after = mine & (time >= begin)
        values[before] = held
        values[after] = held + (target - held) * (1 - np.exp(-(time[after] - begin) / tau))
        held = held + (target - held) * (1 - math.exp(-(cycle * PERIOD + PERIOD - begin) / tau))
    return values


def clock(time, phase):
    offset = np.mod(time, PERIOD) - (0 if phase == 1 else PERIOD / 2)
    return np.where((offset >= 27e-9) & (offset <= 498e-9), VDD, 0.0)


def dip(time, start, least, fall=20e-9, rise=40e-9, rest=0.53):
    """A booster output falling linearly to its least value and back."""
    down = (time >= start) & (time < start + fall)
    up = (time >= start + fall) & (time < start + fall + rise)
    values = np.full_like(time, rest)
    values[down] = rest - (rest - least) * (time[down] - start) / fall
    values[up] = least + (rest - least) * (time[up] - start - fall) / rise
    return values


def record(time=None, tau1=20e-9, tau2=30e-9, dips=None, fold_rise=0.3, swap_clocks=False):
    time = grid() if time is None else time
    signals = {
        "ph1": clock(time, 2 if swap_clocks else 1),
        "ph2": clock(time, 1 if swap_clocks else 2),
        "v1": output(time, "v1", tau1, 0.27, 0.0),
        "v2": output(time, "v2", tau2, 0.38, -1.2),
        "vcn1": np.full_like(time, 0.262),
        "vcn2": np.full_like(time, 0.262),
    }
    for name in settling.BOOSTERS:
        signals[name] = np.full_like(time, 0.53)
    for name, (start, least) in (dips or {}).items():
        signals[name] = dip(time, start, least)
    for name, reference in settling.FOLDS.items():
        signals[name] = signals[reference] + np.where((time >= 30.03e-6) & (time < 30.08e-6),
                                                      fold_rise if name == "fold2p" else 0.0, 0.0)
    return np.column_stack([part for name in settling.SIGNALS for part in (time, signals[name])])


def measure(table):
    return settling.measure(table, START, STOP, PERIOD)


def expected_error(name, tau):
    return math.exp(-(UPDATE_ENDS[name] - UPDATE_STARTS[name]) / tau)


# Known answers

def test_settling_error_is_the_exponential_left_at_the_end_of_the_update():
    found, notes = measure(record(tau1=40e-9, tau2=35e-9))
    assert found["settling_v1_resolved"] == 1 and found["settling_v2_resolved"] == 1
    assert found["settling_v1"] == pytest.approx(expected_error("v1", 40e-9), rel=0.01)
    assert found["settling_v2"] == pytest.approx(expected_error("v2", 35e-9), rel=0.01)
    assert found["settling_v1_tau_ns"] == pytest.approx(40, rel=0.01)
    assert found["settling_v2_tau_ns"] == pytest.approx(35, rel=0.01)
    assert found["settling_v1_bound"] < 1.01 * found["settling_v1"]
    assert notes == []


def test_motion_over_the_window_follows_the_exponential():
    found, _ = measure(record(tau1=40e-9))
    error = expected_error("v1", 40e-9)
    assert found["settling_v1_motion"] == pytest.approx(error * (math.exp(100e-9 / 40e-9) - 1), rel=0.01)
    assert found["settling_v1_drifts"] == 0


def test_a_slow_drift_is_counted_and_noted():
    time = grid()
    table = record(time=time)
    into = np.mod(time, PERIOD) - 0.89e-6
    ramp = 2e-6 * np.clip(into / 100e-9, 0, 1) * (into < 0.11e-6)
    table[:, 2 * settling.SIGNALS.index("v1") + 1] += ramp
    found, notes = measure(table)
    assert found["settling_v1_drifts"] == found["settling_v1_phases"]
    assert found["settling_v1_tau_ns"] == pytest.approx(2000)
    assert any(note.startswith("v1 ends") and "drift" in note for note in notes)
    assert found["settling_v2_drifts"] == 0


def test_time_constant_half_as_long_is_told_apart():
    slow, _ = measure(record(tau1=40e-9))
    fast, _ = measure(record(tau1=20e-9))
    assert fast["settling_v1"] == pytest.approx(expected_error("v1", 20e-9), rel=0.02)
    assert slow["settling_v1"] / fast["settling_v1"] > 1e4


def test_outputs_are_not_mixed_up():
    found, _ = measure(record(tau1=30e-9, tau2=45e-9))
    assert found["settling_v1"] == pytest.approx(expected_error("v1", 30e-9), rel=0.01)
    assert found["settling_v2"] == pytest.approx(expected_error("v2", 45e-9), rel=0.01)
    swapped, _ = measure(record(tau1=45e-9, tau2=30e-9))
    assert swapped["settling_v1"] == pytest.approx(expected_error("v1", 45e-9), rel=0.01)
    assert swapped["settling_v2"] == pytest.approx(expected_error("v2", 30e-9), rel=0.01)


def test_a_slow_update_misses_the_budget_with_a_note():
    found, notes = measure(record(tau2=70e-9))
    assert found["settling_v2"] == pytest.approx(expected_error("v2", 70e-9), rel=0.01)
    assert found["settling_v2"] > settling.BUDGET
    assert any(note.startswith("v2 misses the 0.0001 settling budget") for note in notes)
    assert not any(note.startswith("v1") for note in notes)


def test_steps_are_taken_between_phase_ends():
    found, _ = measure(record())
    steps = np.abs(np.diff(levels(40, 0.38, -1.2)))
    assert found["settling_v2_step_mv"] == pytest.approx(1e3 * steps[1:7].max(), rel=1e-3)


def test_coarse_tail_steps_leave_the_settling_undecided():
    found, notes = measure(record(time=grid(tail_step=100e-9)))
    assert found["settling_v1_resolved"] == 0 and found["settling_v2_resolved"] == 0
    assert found["settling_v1_hold_resolved"] == 0 and found["settling_v2_hold_resolved"] == 0
    assert "settling_v1" not in found and "settling_v2" not in found
    assert "settling_v1_hold" not in found and "settling_v2_hold" not in found
    assert sum("cannot decide the 0.0001 budget" in note for note in notes) == 4


def test_booster_dip_gives_least_value_and_time_below():
    found, _ = measure(record(dips={"boost2p": (30.03e-6, 0.01)}))
    assert found["boost2p_least_mv"] == pytest.approx(10, abs=1e-6)
    # 40 of the 520 mV fall below 50 mV, over 20 ns down and 40 ns up
    assert found["boost2p_below_ns"] == pytest.approx(60 * 40 / 520, rel=1e-6)
    assert found["boost2p_phases"] == 1
    assert found["boost1p_phases"] == 0
    assert found["boost1p_least_mv"] == pytest.approx(530)
    assert found["booster_phases"] == 1
    assert found["phases"] == 12
    assert found["fold_above_vcn_mv"] == pytest.approx(300)


def test_worst_booster_is_found_in_either_order():
    deep, shallow = (30.03e-6, 0.002), (31.53e-6, 0.03)
    first, _ = measure(record(dips={"boost1n": deep, "boost2p": shallow}))
    second, _ = measure(record(dips={"boost1n": shallow, "boost2p": deep}))
    for found in (first, second):
        assert found["booster_least_mv"] == pytest.approx(2, abs=1e-6)
        assert found["booster_below_ns"] == pytest.approx(60 * 48 / 528, rel=1e-6)
        assert found["booster_phases"] == 2
    assert first["boost1n_least_mv"] == pytest.approx(2) and second["boost1n_least_mv"] == pytest.approx(30)


def test_dips_in_one_phase_count_once():
    found, _ = measure(record(dips={"boost1p": (30.03e-6, 0.01), "boost2n": (30.05e-6, 0.02)}))
    assert found["booster_phases"] == 1
    assert found["boost1p_phases"] == 1 and found["boost2n_phases"] == 1


def test_a_dip_above_the_level_is_not_counted():
    found, _ = measure(record(dips={"boost1p": (30.03e-6, 0.06)}))
    assert found["booster_phases"] == 0
    assert found["boost1p_below_ns"] == 0
    assert found["boost1p_least_mv"] == pytest.approx(60)


def test_time_below_on_a_known_segment():
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    values = np.array([0.1, 0.0, 0.0, 0.1])
    assert settling.time_below(time, values, 0.05) == pytest.approx(20e-9)
    assert settling.time_below(time, values + 1, 0.05) == 0



# Hold phases

# the other integrator's late switches close 27 ns into each phase
HOLD_STARTS = {"v1": 0.027e-6, "v2": 0.527e-6}


def kicked(table, name, tau, amplitude, phase_start=None):
    """A kick on an output from the other integrator's switch-in, decaying with tau in each of its phases."""
    time = table[:, 0]
    begin = HOLD_STARTS[name] if phase_start is None else phase_start
    into = np.mod(time, PERIOD) - begin
    inside = (into >= 0) & (into < PERIOD / 2 - 1e-9)
    table[:, 2 * settling.SIGNALS.index(name) + 1] += np.where(inside, amplitude * np.exp(-np.clip(into, 0, None) / tau), 0)
    return table


def expected_hold(found, name, tau, amplitude):
    left = amplitude * math.exp(-(UPDATE_ENDS["v2" if name == "v1" else "v1"] - HOLD_STARTS[name]) / tau)
    return left / (1e-3 * found[f"settling_{name}_step_mv"])


def test_hold_error_is_the_kick_left_at_the_end_over_the_largest_update_step():
    found, notes = measure(kicked(record(), "v1", 30e-9, 0.02))
    assert found["settling_v1_hold_resolved"] == 1 and found["settling_v2_hold_resolved"] == 1
    assert found["settling_v1_hold"] == pytest.approx(expected_hold(found, "v1", 30e-9, 0.02), rel=0.01)
    assert found["settling_v1_hold_tau_ns"] == pytest.approx(30, rel=0.01)
    assert found["settling_v1_hold_phases"] == 6
    assert found["settling_v2_hold"] < 1e-9
    assert notes == []


def test_a_kick_twice_as_large_leaves_twice_the_error():
    single, _ = measure(kicked(record(), "v2", 40e-9, 0.01))
    double, _ = measure(kicked(record(), "v2", 40e-9, 0.02))
    assert double["settling_v2_hold"] == pytest.approx(2 * single["settling_v2_hold"], rel=0.01)
    assert single["settling_v2_hold"] == pytest.approx(expected_hold(single, "v2", 40e-9, 0.01), rel=0.01)


def test_a_slow_hold_recovery_misses_the_budget_with_a_note():
    found, notes = measure(kicked(record(), "v1", 60e-9, 0.02))
    assert found["settling_v1_hold"] == pytest.approx(expected_hold(found, "v1", 60e-9, 0.02), rel=0.01)
    assert found["settling_v1_hold"] > settling.BUDGET
    assert found["settling_v1"] < settling.BUDGET
    assert any(note.startswith("v1 in its hold phase misses the 0.0001 settling budget") for note in notes)
    assert not any(note.startswith("v2") for note in notes)


@pytest.mark.parametrize("name", ["v1", "v2"])
def test_a_kick_in_the_update_phase_is_not_read_as_the_hold(name):
    update_start = UPDATE_STARTS[name]
    found, _ = measure(kicked(record(), name, 60e-9, 0.02, phase_start=update_start))
    assert found[f"settling_{name}"] > settling.BUDGET
    assert found[f"settling_{name}_hold"] < 1e-9
    held, _ = measure(kicked(record(), name, 60e-9, 0.02))
    assert held[f"settling_{name}_hold"] > settling.BUDGET
    assert held[f"settling_{name}"] < settling.BUDGET


def test_hold_phases_of_the_two_outputs_are_not_mixed_up_in_either_order():
    first, _ = measure(kicked(kicked(record(), "v1", 30e-9, 0.02), "v2", 45e-9, 0.02))
    second, _ = measure(kicked(kicked(record(), "v1", 45e-9, 0.02), "v2", 30e-9, 0.02))
    assert first["settling_v1_hold_tau_ns"] == pytest.approx(30, rel=0.01)
    assert first["settling_v2_hold_tau_ns"] == pytest.approx(45, rel=0.01)
    assert second["settling_v1_hold_tau_ns"] == pytest.approx(45, rel=0.01)
    assert second["settling_v2_hold_tau_ns"] == pytest.approx(30, rel=0.01)
    assert first["settling_v2_hold"] == pytest.approx(expected_hold(first, "v2", 45e-9, 0.02), rel=0.01)
    assert second["settling_v1_hold"] == pytest.approx(expected_hold(second, "v1", 45e-9, 0.02), rel=0.01)


def test_coarse_steps_in_the_hold_tails_leave_only_the_hold_undecided():
    time = grid()
    offset = np.mod(time, PERIOD)
    # phase 1 tails at 100 ns steps, which v1 holds and v2 updates in
    coarse = np.arange(27e-6, 34e-6, 100e-9) + 0.3e-6
    time = np.union1d(time[~((offset > 0.2e-6) & (offset < 0.49e-6))], coarse[np.mod(coarse, PERIOD) < 0.49e-6])
    found, notes = measure(record(time=time))
    assert found["settling_v1_hold_resolved"] == 0 and found["settling_v1_resolved"] == 1
    assert found["settling_v2_resolved"] == 0 and found["settling_v2_hold_resolved"] == 1
    assert any(note.startswith("v1 hold settling is not resolved") for note in notes)


def test_a_clock_missing_in_a_hold_phase_fails():
    table = record()
    time = table[:, 0]
    gone = (time > 30.0e-6) & (time < 30.5e-6)
    table[gone, 2 * settling.SIGNALS.index("ph1") + 1] = 0.0
    with pytest.raises(MeasurementError, match="phase 1 ending at 30.49 us does not match the clocks"):
        measure(table)


def test_command_line_prints_the_hold_figures(tmp_path):
    table = kicked(record(), "v2", 60e-9, 0.02)
    path = write_wrdata("generated_settling_hold.txt", table[:, 0], *table[:, 1::2].T)
    result = run_module("usvar.measure.settling", path, "--start", START, "--stop", STOP)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    found = figures("\n".join(line for line in lines if not line.startswith("note:")))
    assert found["settling_v2_hold"] == pytest.approx(expected_hold(found, "v2", 60e-9, 0.02), rel=0.01)
    assert [line for line in lines if line.startswith("note:")] == [
        next(line for line in lines if line.startswith("note: v2 in its hold phase misses"))]


def test_command_line_fails_on_a_ragged_file(cases):
    result = run_module("usvar.measure.settling", cases / "ragged.txt", "--start", START, "--stop", STOP)
    assert result.returncode == 2
    assert result.stderr.startswith("error:")


# Garbled and missing input

def test_swapped_clocks_fail():
    with pytest.raises(MeasurementError, match="does not match the clocks"):
        measure(record(swap_clocks=True))


def test_wrong_column_count_fails():
    with pytest.raises(MeasurementError, match="time and value pairs"):
        measure(record()[:, :-2])


def test_time_out_of_order_fails():
    table = record()
    table[[10, 11]] = table[[11, 10]]
    with pytest.raises(MeasurementError, match="not strictly in order"):
        measure(table)


def test_record_too_short_fails():
    table = record()
    with pytest.raises(MeasurementError, match="does not hold"):
        measure(table[table[:, 0] < 31e-6])


def test_output_that_never_moves_fails():
    table = record()
    table[:, 2 * settling.SIGNALS.index("v2") + 1] = 0.0
    with pytest.raises(MeasurementError, match="v2 does not move"):
        measure(table)


def test_command_line_prints_figures_and_notes():
    table = record(tau2=70e-9)
    path = write_wrdata("generated_settling.txt", table[:, 0], *table[:, 1::2].T)
    result = run_module("usvar.measure.settling", path, "--start", START, "--stop", STOP)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    notes = [line for line in lines if line.startswith("note:")]
    found = figures("\n".join(line for line in lines if not line.startswith("note:")))
    assert found["settling_v2"] == pytest.approx(expected_error("v2", 70e-9), rel=0.01)
    assert len(notes) == 1


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "not_a_number.txt", "missing.txt"])
def test_command_line_fails_on_bad_files(cases, name):
    result = run_module("usvar.measure.settling", cases / name, "--start", START, "--stop", STOP)
    assert result.returncode == 2
    assert result.stderr.startswith("error:")
