import numpy as np
import pytest

from usvar.measure.records import MeasurementError
from usvar.measure.stopped_clock import measure_table

STOP, RESTART, END = 20e-6, 220e-6, 260e-6


def record(tau_sum=3e-6, tau_out=1e-6, drift=-0.2, clocks_stop=True):
    """Common modes that drift while the clocks stop and decay back after the restart."""
    time = np.arange(0, END, 10e-9)
    after = np.clip(time - RESTART, 0, None)
    during = np.clip(time - STOP, 0, RESTART - STOP) / (RESTART - STOP)
    live = time >= RESTART
    cm1 = np.where(live, drift * np.exp(-after / tau_out), drift * during)
    sum1 = np.where(live, 0.5 * drift * np.exp(-after / tau_sum), 0.5 * drift * during)
    zero = np.zeros_like(time)
    v1 = 1e-3 * np.ones_like(time)
    square = 1.2 * ((time % 1e-6) < 0.47e-6)
    clocks = square if not clocks_stop else np.where((time > STOP) & (time < RESTART), 0.0, square)
    columns = (cm1, zero, sum1, zero, v1, clocks)
    return np.column_stack([part for column in columns for part in (time, column)])


def test_restart_is_the_later_common_mode_in_both_orders():
    # 0.1 V decaying with 3 us reaches 20 mV at 3 us * ln(5), the outputs' 0.2 V with 1 us much sooner
    slow_sum = measure_table(record(tau_sum=3e-6, tau_out=1e-6), STOP, RESTART, 1e-6, 0.49e-6)
    expected = 3.0 * np.log(5)
    assert expected <= slow_sum["restart_us"] <= expected + 0.5
    # the other way round, the outputs' 0.2 V with 3 us reaches 20 mV at 3 us * ln(10)
    slow_out = measure_table(record(tau_sum=1e-6, tau_out=3e-6), STOP, RESTART, 1e-6, 0.49e-6)
    expected = 3.0 * np.log(10)
    assert expected <= slow_out["restart_us"] <= expected + 0.5


def test_state_at_the_end_of_the_stop_keeps_its_sign():
    figures = measure_table(record(drift=-0.2), STOP, RESTART, 1e-6, 0.49e-6)
    assert figures["stopped_cm1_mv"] == pytest.approx(-200, abs=1)
    assert figures["stopped_sum1_mv"] == pytest.approx(-100, abs=1)
    assert measure_table(record(drift=0.2), STOP, RESTART, 1e-6, 0.49e-6)["stopped_cm1_mv"] == pytest.approx(200, abs=1)


def test_clocks_that_never_stop_fail():
    with pytest.raises(MeasurementError, match="did not stop"):
        measure_table(record(clocks_stop=False), STOP, RESTART, 1e-6, 0.49e-6)


def test_garbled_records_fail():
    table = record()
    with pytest.raises(MeasurementError, match="columns"):
        measure_table(table[:, :10], STOP, RESTART, 1e-6, 0.49e-6)
    with pytest.raises(MeasurementError, match="inside the record"):
        measure_table(table, STOP, 300e-6, 1e-6, 0.49e-6)


def test_drift_under_the_least_fails_for_the_nearest_common_mode():
    # cm2 and sum2 stay at zero in the record, so a drift floor refuses it at either sign of the drift
    for drift in (-0.2, 0.2):
        with pytest.raises(MeasurementError, match="cm2 ends the stop 0 mV off its reference, under 100 mV"):
            measure_table(record(drift=drift), STOP, RESTART, 1e-6, 0.49e-6, least=0.1)


def test_drift_over_the_least_passes():
    table = record(drift=-0.25)
    for column in (3, 7):
        table[:, column] = table[:, 1]
    figures = measure_table(table, STOP, RESTART, 1e-6, 0.49e-6, least=0.1)
    assert figures["stopped_cm2_mv"] == pytest.approx(-250, abs=1)
    assert figures["stopped_sum1_mv"] == pytest.approx(-125, abs=1)


def test_restart_later_than_its_bound_fails():
    # the outputs' 0.2 V with 3 us takes 3 us * ln(10), about 6.9 us, to come within 20 mV
    slow = record(tau_sum=1e-6, tau_out=3e-6)
    assert measure_table(slow, STOP, RESTART, 1e-6, 0.49e-6, bound=8e-6)["restart_us"] < 8
    with pytest.raises(MeasurementError, match="more than 5 us"):
        measure_table(slow, STOP, RESTART, 1e-6, 0.49e-6, bound=5e-6)
