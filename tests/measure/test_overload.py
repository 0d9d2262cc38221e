import math

import numpy as np
import pytest

from conftest import figures, run_module, write_wrdata
from usvar.measure import overload
from usvar.design.poles import pole_from_response
from usvar.measure.records import MeasurementError

BURST_END = 81.967e-6
FIT_START = 90.667e-6
STOP = 146.6e-6
TIME = np.arange(0, 147e-6, 0.01e-6)

# V2 peaks at the burst's end, as on the bench. Its full scale is then 0.25 * 2.0 / 1.4 V, and it
# is first inside it after the burst at 86.99 us, then from 99.99 to 105.49 us. V1 is inside
# its own from 81.99 to 83.99 us and from 93.49 to 97.99 us.
V2_FIRST = 86.99 - 81.967


def damped(f0=36.6e3, q=10.0, amplitude=1.4, phase=-math.pi / 2):
    """A damped sine after the burst, growing towards its level before, as a resonator driven at f0."""
    radius, angle = pole_from_response(f0, q, 1e6)
    cycles = TIME / 1e-6
    end = BURST_END / 1e-6
    envelope = np.where(cycles < end, radius**end * (1 - radius**cycles) / (1 - radius**end), radius**cycles)
    return amplitude * envelope * np.cos(angle * cycles + phase)


def knee(output, side):
    """Memoryless curvature of one side of the stack, beyond 0.5 V of its output."""
    return np.maximum(0.0, side * output - 0.5) ** 2


def record(departures=None, v1=None, f0=36.6e3, q=10.0, curvature=(2.0, -0.3), cubic=0.0):
    """Every node on a static track of its output, plus the departures given as (start, end, volts).

    The boosters rise and the fold nodes fall past 0.5 V of the output on their own side, by
    the factors in curvature, and cubic adds a term (output / 0.25 V) ** 3 in volts to boost1p.
    """
    signals = {"v1": damped(f0, q) if v1 is None else v1, "v2": damped(f0, q, 2.0, 0.0)}
    rest = {"fold": 0.265, "boost": 0.536}
    slope = {"fold": 0.0006, "boost": -0.02}
    bend = {"boost": curvature[0], "fold": curvature[1]}
    for name, driver in overload.DRIVER.items():
        group = "fold" if name.startswith("fold") else "boost"
        side = 1 if name.endswith("n") else -1
        output = signals[driver]
        signals[name] = rest[group] - side * slope[group] * output + bend[group] * knee(output, side)
    signals["boost1p"] = signals["boost1p"] + cubic * (signals["v1"] / 0.25) ** 3
    signals["vcn1"] = signals["vcn2"] = np.full_like(TIME, 0.262)
    for name, (start, end, volts) in (departures or {}).items():
        signals[name] = signals[name] + np.where((TIME >= start) & (TIME < end), volts, 0.0)
    return np.column_stack([part for name in overload.SIGNALS for part in (TIME, signals[name])])


def recover(table):
    return overload.recovery(table, BURST_END, FIT_START, STOP)


def peak_knee(start, end, curvature=2.0, side=None):
    """Largest curvature at the ends of the phases from start to end, from the record's own V2, of one side or either."""
    instants, _ = overload.phase_instants(STOP, 1e-6)
    instants = instants[(instants >= start) & (instants < end)]
    v2 = np.interp(instants, TIME, damped(amplitude=2.0, phase=0.0))
    return curvature * float(np.max(knee(v2 if side else np.abs(v2), side or 1)))


# Known answers

def test_static_curvature_recovers_at_the_first_end_of_phase_inside_full_scale():
    found = recover(record())
    assert found["boost_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    assert found["fold_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    assert found["linear_us"] == 0
    assert found["recovery_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    assert found["v2_full_scale_mv"] == pytest.approx(250 * 2.0 / 1.4, rel=0.05)
    assert found["f0_khz"] == pytest.approx(36.6, rel=1e-6)
    assert found["q"] == pytest.approx(10.0, rel=1e-6)


def test_curvature_in_the_burst_is_its_departure():
    found = recover(record())
    assert found["boost_departure_mv"] == pytest.approx(1e3 * peak_knee(BURST_END / 2, BURST_END), rel=1e-3)
    assert found["fold_departure_mv"] == pytest.approx(1e3 * peak_knee(BURST_END / 2, BURST_END, 0.3), rel=1e-3)


def test_node_held_off_its_track_recovers_only_when_released():
    # boost2n is off at 99.99, 100.49 and 100.99 us, and V2 is inside full scale at 101.49 us
    found = recover(record({"boost2n": (0, 101.2e-6, 0.05)}))
    assert found["boost_us"] == pytest.approx(101.49 - 81.967, abs=1e-6)
    assert found["recovery_us"] == pytest.approx(101.49 - 81.967, abs=1e-6)
    assert found["late"] == 1
    assert found["late_fit_us"] == pytest.approx(101.49 - 81.967, abs=1e-6)
    assert found["q"] == pytest.approx(10.0, rel=1e-4)


def test_rest_that_moved_is_timed_by_its_return():
    # 40 mV decaying with 4 us is over 5 mV up to 89.99 us, inside full scale from 86.99 us
    moved = np.where(TIME >= BURST_END, 0.04 * np.exp(-(TIME - BURST_END) / 4e-6), 0.0)
    table = record()
    table[:, 2 * overload.SIGNALS.index("fold2p") + 1] += moved
    assert recover(table)["fold_us"] == pytest.approx(90.49 - 81.967, abs=1e-6)


def test_start_state_is_left_at_the_first_end_of_phase_near_the_bias():
    found = recover(record({"fold2n": (0, 1.2e-6, 0.7), "fold1p": (0, 0.8e-6, 0.4)}))
    assert found["start_us"] == pytest.approx(1.49)
    assert recover(record())["start_us"] == pytest.approx(0.49)


def test_start_state_never_left_fails():
    with pytest.raises(MeasurementError, match="before the burst ended"):
        recover(record({"fold1n": (0, 85e-6, 0.5)}))


def scaled_burst(table, factor, outputs=("v1", "v2")):
    """The outputs before the burst's end scaled by the factor."""
    table = table.copy()
    for name in outputs:
        column = 2 * overload.SIGNALS.index(name) + 1
        table[:, column] = np.where(TIME < BURST_END, factor, 1.0) * table[:, column]
    return table


def test_fitted_ring_down_follows_the_record():
    # at Q = 9.4 the record's own burst reaches 1.99 times full scale, so it is made larger
    found = recover(scaled_burst(record(f0=36.2e3, q=9.4), 1.2))
    assert found["f0_khz"] == pytest.approx(36.2, rel=1e-6)
    assert found["q"] == pytest.approx(9.4, rel=1e-6)


@pytest.mark.parametrize("volts", [-0.6, 0.6])
def test_latched_fold_node_of_either_sign_counts(volts):
    # V1 is inside full scale from 81.99 to 83.99 us, then again from 93.49 us, and FOLD2P is
    # first seen at 86.99 us
    found = recover(record({"fold1n": (30e-6, 83.2e-6, volts)}))
    assert found["fold_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    found = recover(record({"fold1n": (30e-6, 84.2e-6, volts)}))
    assert found["fold_us"] == pytest.approx(93.49 - 81.967, abs=1e-6)
    assert found["fold_departure_mv"] == pytest.approx(600, rel=1e-3)


def test_latest_of_two_nodes_counts_in_both_orders():
    # boost1p off until 89.2 us is next seen inside full scale at 93.49 us, boost2n at 89.49 us
    early, late = (0, 83.2e-6, -0.4), (0, 89.2e-6, 0.05)
    assert recover(record({"boost1p": early, "boost2n": late}))["recovery_us"] == pytest.approx(89.49 - 81.967, abs=1e-6)
    assert recover(record({"boost1p": late, "boost2n": early}))["recovery_us"] == pytest.approx(93.49 - 81.967, abs=1e-6)


def test_later_node_of_either_stage_sets_the_recovery():
    # boost2n off until 89.2 us is seen at 88.99 us and not at 89.49 us; boost1p off until 89.2 us
    # is next seen inside full scale at 93.49 us.
    assert recover(record({"boost2n": (0, 89.2e-6, 0.05)}))["recovery_us"] == pytest.approx(89.49 - 81.967, abs=1e-6)
    assert recover(record({"boost1p": (0, 89.2e-6, 0.05)}))["recovery_us"] == pytest.approx(93.49 - 81.967, abs=1e-6)
    both = recover(record({"boost2n": (0, 89.2e-6, 0.05), "boost1p": (0, 85e-6, -0.05)}))
    assert both["recovery_us"] == pytest.approx(93.49 - 81.967, abs=1e-6)
    both = recover(record({"boost2n": (0, 89.2e-6, -0.05), "boost1p": (0, 83.2e-6, 0.05)}))
    assert both["recovery_us"] == pytest.approx(89.49 - 81.967, abs=1e-6)


def test_latest_of_the_groups_counts():
    found = recover(record({"fold2p": (30e-6, 88.2e-6, 0.3), "boost1n": (0, 83.2e-6, -0.5)}))
    assert found["fold_us"] == pytest.approx(88.49 - 81.967, abs=1e-6)
    assert found["boost_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    assert found["recovery_us"] == pytest.approx(88.49 - 81.967, abs=1e-6)


@pytest.mark.parametrize("name, tolerance", [("fold2p", overload.FOLD_TOLERANCE_V),
                                             ("boost2n", overload.BOOST_TOLERANCE_V)])
def test_tolerance_is_held_within_a_factor_of_two(name, tolerance):
    inside = recover(record({name: (0, 89.2e-6, 0.7 * tolerance)}))
    outside = recover(record({name: (0, 89.2e-6, 1.4 * tolerance)}))
    assert inside["recovery_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    assert outside["recovery_us"] == pytest.approx(89.49 - 81.967, abs=1e-6)


def test_node_beyond_full_scale_is_not_judged():
    # boost2n is off only from 91.2 to 99.2 us, while V2 is past full scale
    found = recover(record({"boost2n": (91.2e-6, 99.2e-6, 0.1)}))
    assert found["boost_us"] == pytest.approx(V2_FIRST, abs=1e-6)


def test_cubic_inside_full_scale_is_part_of_the_track():
    found = recover(record(cubic=0.03))
    assert found["boost_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    assert overload.linearity(record(cubic=0.03), FIT_START, STOP)["misfit_boost1p_mv"] < 1e-6


def test_output_off_its_linear_ring_down_is_not_recovered():
    v1 = damped() + np.where(TIME < 86.7e-6, 2e-3, 0.0)
    found = recover(record(v1=v1))
    assert found["linear_us"] == pytest.approx(87.49 - 81.967, abs=1e-6)
    small = recover(record(v1=damped() + np.where(TIME < 86.7e-6, 0.2e-3, 0.0)))
    assert small["linear_us"] == 0


def test_track_is_a_cubic_inside_full_scale_and_its_tangent_beyond():
    track = overload.Track(np.array([1.0, 2.0, 0.0, 0.5]), 0.5, 0.0)
    assert track(0.25) == pytest.approx(1 + 1 + 0.0625)
    assert track(1.0) == pytest.approx(3.5 + 3.5)
    assert track(-1.0) == pytest.approx(-1.5 - 3.5)
    assert track.rest == 1.0


def test_full_scale_of_v2_goes_with_its_ratio_to_v1():
    v1 = np.sin(np.linspace(0, 20, 400))
    assert overload.full_scale(v1, 1.5 * v1)["v2"] == pytest.approx(0.375)
    assert overload.full_scale(v1, -0.75 * v1)["v2"] == pytest.approx(0.1875)
    with pytest.raises(MeasurementError, match="flat"):
        overload.full_scale(np.zeros(10), v1[:10])


# Failures

def test_booster_latched_to_the_end_fails():
    with pytest.raises(MeasurementError, match="rest -500 mV apart"):
        recover(record({"boost1p": (0, 200e-6, -0.5)}))


@pytest.mark.parametrize("volts", [0.03, -0.03])
def test_fold_nodes_off_the_bias_to_the_end_fail(volts):
    with pytest.raises(MeasurementError, match="from VCN"):
        recover(record({"fold2p": (0, 200e-6, volts), "fold2n": (0, 200e-6, volts)}))


# Both outputs build up to R ** 82 of their ring-down's level at the burst's end, V1 1.4 V
# against its 0.25 V full scale and V2 2.0 V against 0.357 V. The ends of the phases catch
# the last peak up to 6% low.
OVERDRIVE = 1.4 * pole_from_response(36.6e3, 10.0, 1e6)[0] ** 81.967 / 0.25


def test_overdrive_is_the_larger_output_over_its_full_scale():
    assert recover(record())["overdrive"] == pytest.approx(0.97 * OVERDRIVE, rel=0.03)
    assert recover(scaled_burst(record(), 0.5, ["v1"]))["overdrive"] == pytest.approx(0.97 * OVERDRIVE, rel=0.03)
    assert recover(scaled_burst(record(), 0.5, ["v2"]))["overdrive"] == pytest.approx(0.97 * OVERDRIVE, rel=0.03)
    assert recover(scaled_burst(record(), 1.5, ["v2"]))["overdrive"] == pytest.approx(1.5 * 0.97 * OVERDRIVE, rel=0.03)


def test_burst_under_twice_full_scale_fails():
    found = recover(record())["overdrive"]
    assert recover(scaled_burst(record(), 2.02 / found))["overdrive"] == pytest.approx(2.02)
    with pytest.raises(MeasurementError, match="1.98 times their full scale"):
        recover(scaled_burst(record(), 1.98 / found))


def test_stack_that_stays_linear_is_measured():
    found = recover(record(curvature=(0.0, 0.0)))
    assert found["fold_departure_mv"] < 1e-6
    assert found["boost_departure_mv"] < 1e-6
    assert found["recovery_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    assert found["q"] == pytest.approx(10.0, rel=1e-6)


def test_node_that_follows_no_track_fails():
    table = alternating(record(), "boost2n", 0.03)
    with pytest.raises(MeasurementError, match="follows none"):
        recover(table)


def test_node_loosely_on_its_track_fails():
    with pytest.raises(MeasurementError, match="boost2n misses its track"):
        recover(alternating(record(), "boost2n", 0.008))


def test_node_still_off_at_the_end_fails():
    # off at the last five ends of a phase inside full scale, too few to move its track
    with pytest.raises(MeasurementError, match="still off its track"):
        recover(record({"boost2n": (144.2e-6, 200e-6, 0.05)}))


def test_output_that_stays_inside_half_of_full_scale_fails():
    small = damped(amplitude=0.1)
    table = record(v1=small)
    table[:, 2 * overload.SIGNALS.index("v2") + 1] = 0.1 * small
    with pytest.raises(MeasurementError, match="does not swing through full scale"):
        recover(table)


def test_too_few_samples_inside_full_scale_fail():
    nodes = record()
    with pytest.raises(MeasurementError, match="fewer than"):
        overload.track_fit(nodes[:5, 9], nodes[:5, 3], np.ones(5, dtype=bool), 0.25, 0.02)


def test_unrecovered_output_keeps_the_node_figures():
    v1 = damped() + np.where(TIME > 146e-6, 2e-3, 0.0)
    with pytest.raises(overload.Unrecovered, match="still off its linear ring-down") as error:
        recover(record(v1=v1))
    assert error.value.figures["boost_us"] == pytest.approx(V2_FIRST, abs=1e-6)
    assert "recovery_us" not in error.value.figures


@pytest.mark.parametrize("columns", [22, 26])
def test_wrong_column_count_fails(columns):
    table = record()
    table = table[:, :columns] if columns < table.shape[1] else np.column_stack([table, table[:, :2]])
    with pytest.raises(MeasurementError, match="pairs"):
        recover(table)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="before the stop"):
        recover(record()[TIME < 130e-6])


def test_windows_out_of_order_fail():
    with pytest.raises(MeasurementError, match="order"):
        overload.recovery(record(), FIT_START, BURST_END, STOP)


def test_recovery_needs_a_finite_record():
    with pytest.raises(MeasurementError, match="non-finite"):
        overload.recovered_at(np.arange(4.0), np.array([0, np.nan, 0, 0]), 0.1, 0.0)


# Command line

def arguments(path):
    return (path, "--burst-end", BURST_END, "--fit-start", FIT_START, "--stop", STOP)


def write(name, table):
    return write_wrdata(name, table[:, 0], *table[:, 1::2].T)


def test_cli_prints_recovery_and_fit():
    path = write("generated_overload.txt", record({"boost2n": (0, 89.2e-6, 0.1)}))
    done = run_module("usvar.measure.overload", *arguments(path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["recovery_us"] == pytest.approx(89.49 - 81.967, abs=1e-5)
    assert found["q"] == pytest.approx(10.0, rel=1e-5)


def test_cli_late_recovery_prints_its_figure_and_the_fit_after_it():
    path = write("generated_overload_late.txt", record({"boost2n": (0, 101.2e-6, 0.1)}, f0=36.3e3, q=12.0))
    done = run_module("usvar.measure.overload", *arguments(path))
    assert done.returncode == 0, done.stderr
    found = figures("\n".join(line for line in done.stdout.splitlines() if " = " in line))
    assert found["recovery_us"] == pytest.approx(101.49 - 81.967, abs=1e-5)
    assert found["late_fit_us"] == pytest.approx(101.49 - 81.967, abs=1e-5)
    assert found["f0_khz"] == pytest.approx(36.3, rel=1e-5)
    assert found["q"] == pytest.approx(12.0, rel=1e-4)
    assert "f0 and Q are fitted from 19.52 us on" in done.stdout


def test_recovery_too_late_to_fit_keeps_its_figures():
    # V1 off its ring-down to 97.2 us leaves at most 24 samples to 120.6 us, short of a fit
    with pytest.raises(overload.Unrecovered, match="after the late recovery cannot be fitted") as caught:
        overload.recovery(record({"v1": (0, 97.2e-6, 0.003)}), BURST_END, FIT_START, 120.6e-6)
    assert caught.value.figures["recovery_us"] >= 97.49 - 81.967 - 1e-6
    assert "q" not in caught.value.figures


def test_cli_unrecovered_output_prints_the_node_figures_and_fails():
    v1 = damped() + np.where(TIME > 146e-6, 2e-3, 0.0)
    path = write("generated_overload_unrecovered.txt", record(v1=v1))
    done = run_module("usvar.measure.overload", *arguments(path))
    assert done.returncode == 2
    assert figures(done.stdout)["boost_us"] == pytest.approx(V2_FIRST, abs=1e-5)
    assert "recovery_us" not in figures(done.stdout)
    assert done.stderr.startswith("error: V1 is still off")


def test_cli_linear_stack_passes_with_a_note():
    path = write("generated_overload_linear.txt", record(curvature=(0.0, 0.0)))
    done = run_module("usvar.measure.overload", *arguments(path))
    assert done.returncode == 0, done.stderr
    assert "note: no fold node or booster output left its tolerance" in done.stdout
    assert "q = 10" in done.stdout


def test_cli_latched_to_the_end_fails():
    path = write("generated_overload_stuck.txt", record({"boost2p": (0, 200e-6, -0.5)}))
    done = run_module("usvar.measure.overload", *arguments(path))
    assert done.returncode == 2
    assert "not at its operating point" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "time_reversed.txt"])
def test_cli_bad_files_fail(cases, name):
    done = run_module("usvar.measure.overload", *arguments(cases / name))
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
        overload.rail_exit(rail_record(), "bottom", 160e-6)
    with pytest.raises(MeasurementError, match="time and value pairs"):
        overload.rail_exit(rail_record()[:, :-2], "bottom", STOP)
    with pytest.raises(MeasurementError, match="no latched start"):
        overload.rail_exit(rail_record(), "middle", STOP)
    with pytest.raises(MeasurementError, match="summing common modes are still"):
        overload.rail_exit(rail_record(summing_ends=(31e-6, 200e-6)), "bottom", STOP)


def test_cli_fails_a_start_later_than_its_bound_and_prints_it():
    path = write("generated_overload_rail.txt", rail_record())
    done = run_module("usvar.measure.overload", "rail", path, "--rail", "bottom", "--stop", STOP)
    assert done.returncode == 2
    assert figures(done.stdout)["rail_us"] == pytest.approx(31.49)
    assert "31.49 us after it, later than the 20 us bound" in done.stderr
    done = run_module("usvar.measure.overload", "rail", path, "--rail", "bottom", "--stop", STOP, "--bound-us", "40")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == \
        "note: the common modes left the railed start 31.49 us after it, later than the 8.7 us overload bound"


def test_cli_start_inside_the_bound_passes():
    path = write("generated_overload_rail_mid.txt", rail_record(output_ends=(5e-6, 5e-6), summing_ends=(12e-6, 19e-6)))
    done = run_module("usvar.measure.overload", "rail", path, "--rail", "bottom", "--stop", STOP)
    assert done.returncode == 0, done.stderr
    assert figures("\n".join(line for line in done.stdout.splitlines() if " = " in line))["rail_us"] == pytest.approx(19.49)
    path = write("generated_overload_rail_fast.txt", rail_record(output_ends=(1e-6, 1e-6), summing_ends=(2e-6, 2e-6)))
    done = run_module("usvar.measure.overload", "rail", path, "--rail", "bottom", "--stop", STOP)
    assert done.returncode == 0 and "note:" not in done.stdout


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "ragged.txt", "time_reversed.txt"])
def test_cli_rail_bad_files_fail(cases, name):
    done = run_module("usvar.measure.overload", "rail", cases / name, "--rail", "bottom", "--stop", STOP)
    assert done.returncode == 2
    assert done.stderr.startswith("error: ")


# Tracks of the fold nodes and boosters on a record of their own

def alternating(table, name, volts):
    """A departure of +-volts on one node that changes sign every clock period."""
    table = table.copy()
    column = 2 * overload.SIGNALS.index(name) + 1
    table[:, column] += volts * (-1.0) ** np.floor(table[:, 0] / 1e-6 + 1e-9)
    return table


def test_static_curvature_is_off_the_track_only_beyond_full_scale():
    found = overload.linearity(record(), FIT_START, STOP)
    assert found["misfit_ratio"] < 1e-6
    assert found["track_ratio"] < 1e-6
    assert found["beyond_boost2n_mv"] == pytest.approx(1e3 * peak_knee(FIT_START, STOP, side=1), rel=1e-3)
    assert found["beyond_fold2p_mv"] == pytest.approx(1e3 * peak_knee(FIT_START, STOP, 0.3, side=-1), rel=1e-3)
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


def test_node_held_off_its_track_in_the_window_is_seen():
    # boost2n 30 mV off over 99.99 to 105.49 us, the only stretch of that length, is left out of
    # its track and found against it
    found = overload.linearity(record({"boost2n": (99.7e-6, 105.7e-6, 0.03)}), FIT_START, STOP)
    assert found["within_boost2n_mv"] == pytest.approx(30, rel=1e-3)
    assert found["track_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert found["misfit_ratio"] < 1e-6


def test_linearity_agrees_with_the_recovery_criterion():
    table = alternating(record(), "boost2n", 0.03)
    with pytest.raises(MeasurementError, match="follows none"):
        recover(table)
    with pytest.raises(MeasurementError, match="follows none"):
        overload.linearity(table, FIT_START, STOP)
    table = alternating(record(), "boost2n", 0.008)
    with pytest.raises(MeasurementError, match="boost2n misses its track"):
        recover(table)
    assert overload.linearity(table, FIT_START, STOP)["misfit_ratio"] > 1


def test_cli_linearity_notes_a_node_off_its_track(cases):
    path = write("generated_overload_linearity.txt", record({"boost2n": (99.7e-6, 105.7e-6, 0.03)}))
    done = run_module("usvar.measure.overload", "linearity", path, "--fit-start", FIT_START, "--stop", STOP)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1].startswith("note: a node is further off its track")
    path = write("generated_overload_linearity_static.txt", record())
    done = run_module("usvar.measure.overload", "linearity", path, "--fit-start", FIT_START, "--stop", STOP)
    assert done.returncode == 0 and "note:" not in done.stdout
    done = run_module("usvar.measure.overload", "linearity", cases / "garbled.txt", "--fit-start", FIT_START, "--stop", STOP)
    assert done.returncode == 2 and done.stderr.startswith("error: ")
    done = run_module("usvar.measure.overload", "linearity", path, "--fit-start", FIT_START, "--stop", 160e-6)
    assert done.returncode == 2 and "before the stop" in done.stderr
