import importlib.util

import pytest

from conftest import CASES, ROOT
from usvar.measure.records import MeasurementError

RUNS = CASES / "psr_records"


def record(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "records" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


floor, agreement, seeds = record("psr_floor"), record("psr_agreement"), record("psr_seeds")


# Floor without ripple

def test_floor_under_the_bound_passes_and_over_it_fails():
    line, fails = floor.judged(RUNS / "floor_under")
    assert not fails and "0.00040" in line and line.endswith("under")
    line, fails = floor.judged(RUNS / "floor_over")
    assert fails and "0.00645" in line and "over 0.004" in line


def test_floor_bound_is_a_fifth_of_the_stretch_spur():
    assert floor.BOUND_MVPP == pytest.approx(0.02 / 5)


@pytest.mark.parametrize("name, says", [("floor_stopped", "Timestep too small"), ("floor_garbled", "not a finite number")])
def test_floor_run_that_stopped_or_printed_garbage_fails(name, says):
    line, fails = floor.judged(RUNS / name)
    assert fails and says in line


def test_floor_refuses_a_run_with_ripple():
    with pytest.raises(MeasurementError):
        floor.judged(RUNS / "floor_rippled")


# Agreement with the long form

def test_agreement_within_the_floor_passes():
    line, fails = agreement.judged(RUNS / "short_near", RUNS / "long_near")
    assert not fails and "0.00206" in line and line.endswith("agree")


def test_agreement_apart_by_more_than_the_floor_fails_in_either_order():
    line, fails = agreement.judged(RUNS / "short_far", RUNS / "long_far")
    assert fails and "0.00506" in line
    line, fails = agreement.judged(RUNS / "short_near", RUNS / "long_high")
    assert fails and "0.00454" in line
    line, fails = agreement.judged(RUNS / "short_near", RUNS / "long_far")
    assert not fails and "0.00296" in line


def test_agreement_refuses_a_long_form_without_its_patches_and_fails_a_stopped_one():
    with pytest.raises(MeasurementError):
        agreement.judged(RUNS / "short_near", RUNS / "long_unpatched")
    line, fails = agreement.judged(RUNS / "short_near", RUNS / "long_stopped")
    assert fails and "Timestep too small" in line


# Other draws

def test_seeds_ended_run_passes_and_stopped_or_garbled_fails():
    line, fails = seeds.judged(2, RUNS / "floor_under")
    assert not fails and line.endswith("ended")
    for name in ("floor_stopped", "floor_garbled"):
        line, fails = seeds.judged(2, RUNS / name)
        assert fails and "stopped or failed" in line


def test_seeds_refuse_a_deck_without_the_charge_tolerance():
    with pytest.raises(MeasurementError):
        seeds.judged(2, RUNS / "floor_rippled")


def test_seeds_refuse_the_signoff_draw():
    with pytest.raises(SystemExit):
        seeds.main(["--seeds", "0,2"])
