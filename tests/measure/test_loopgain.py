import pytest

from usvar.measure.loopgain import check_held, main, summarise
from usvar.measure.records import MeasurementError, read_figures


def bench_figures(**changes):
    figures = {"op_error_phase1_mv": 0.4, "op_error_phase2_mv": 1.2,
               "summing_cm_phase1_mv": 3.1, "summing_cm_phase2_mv": 5.8}
    for ota in (1, 2):
        for phase in (1, 2):
            figures[f"gain_ota{ota}_phase{phase}_db"] = 76.0
            figures[f"pm_ota{ota}_phase{phase}_deg"] = 85.0
            figures[f"cm_pm_ota{ota}_phase{phase}_deg"] = 110.0
            figures[f"psr_ota{ota}_phase{phase}_db"] = 90.0
            figures[f"ugf_ota{ota}_phase{phase}_mhz"] = 12.0
            for side in ("p", "n"):
                figures[f"booster_pm_ota{ota}{side}_phase{phase}_deg"] = 70.0
                figures[f"booster_ugf_ota{ota}{side}_phase{phase}_mhz"] = 30.0
                figures[f"booster_gm_ota{ota}{side}_phase{phase}_db"] = 15.0
    figures.update(changes)
    return figures


def test_worst_gain_is_taken_in_both_orders():
    low_first = summarise(bench_figures(gain_ota1_phase1_db=63.0, gain_ota2_phase1_db=70.0))
    low_second = summarise(bench_figures(gain_ota1_phase1_db=70.0, gain_ota2_phase1_db=63.0))
    assert low_first["gain_phase1_db"] == low_second["gain_phase1_db"] == 63.0
    assert low_first["gain_phase2_db"] == 76.0


def test_phases_are_kept_apart():
    summary = summarise(bench_figures(pm_ota2_phase2_deg=58.0))
    assert summary["pm_phase1_deg"] == 85.0
    assert summary["pm_phase2_deg"] == 58.0


def test_common_mode_margin_is_worst_over_otas_and_phases():
    for name in ("cm_pm_ota1_phase2_deg", "cm_pm_ota2_phase1_deg"):
        assert summarise(bench_figures(**{name: 40.0}))["cm_pm_deg"] == 40.0


def test_supply_rejection_is_worst_per_ota():
    summary = summarise(bench_figures(psr_ota1_phase2_db=70.0, psr_ota2_phase1_db=80.0))
    assert summary["psr_ota1_db"] == 70.0
    assert summary["psr_ota2_db"] == 80.0


def test_weakest_booster_is_taken_in_both_orders():
    for first, second in ((48.0, 66.0), (66.0, 48.0)):
        summary = summarise(bench_figures(booster_pm_ota1p_phase2_deg=first, booster_pm_ota2n_phase1_deg=second,
                                          booster_ugf_ota1p_phase2_mhz=41.0, booster_ugf_ota2n_phase1_mhz=23.0))
        assert summary["booster_pm_deg"] == 48.0
        assert summary["booster_ugf_mhz"] == (41.0 if first < second else 23.0)


def test_booster_gain_margin_and_crossings():
    summary = summarise(bench_figures(booster_gm_ota2p_phase2_db=6.5, booster_gm_ota1n_phase1_db=9.0,
                                      booster_ugf_ota1n_phase2_mhz=18.0, ugf_ota2_phase1_mhz=19.5))
    assert summary["booster_gm_db"] == 6.5
    assert summary["booster_ugf_low_mhz"] == 18.0
    assert summary["ugf_high_mhz"] == 19.5


def test_missing_booster_loop_fails():
    figures = bench_figures()
    del figures["booster_gm_ota2n_phase2_db"]
    with pytest.raises(MeasurementError, match="booster_gm_ota2n_phase2_db"):
        summarise(figures)


@pytest.mark.parametrize("phase", [1, 2])
def test_operating_point_far_from_the_transient_fails(phase):
    with pytest.raises(MeasurementError, match="operating point"):
        summarise(bench_figures(**{f"op_error_phase{phase}_mv": 5.2}))


@pytest.mark.parametrize("phase", [1, 2])
def test_summing_nodes_not_settled_fail(phase):
    # the railed start of a slow_cold sample left them 49 mV off after 30 us
    with pytest.raises(MeasurementError, match="had not settled"):
        summarise(bench_figures(**{f"summing_cm_phase{phase}_mv": 49.0}))
    figures = bench_figures()
    del figures[f"summing_cm_phase{phase}_mv"]
    with pytest.raises(MeasurementError, match=f"summing_cm_phase{phase}_mv"):
        summarise(figures)


def test_missing_figure_fails():
    figures = bench_figures()
    del figures["gain_ota2_phase2_db"]
    with pytest.raises(MeasurementError, match="gain_ota2_phase2_db"):
        summarise(figures)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "figures.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in bench_figures(gain_ota2_phase1_db=64.5).items()))
    assert main([str(path)]) == 0
    assert "gain_phase1_db = 64.5" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "gain_ota1_phase1_db\n", "gain_ota1_phase1_db high\n", "a 1 2\n", "x nan\n"])
def test_garbled_or_empty_figures_fail(tmp_path, text, capsys):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    assert main([str(path)]) != 0
    assert "error" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "none.txt")


def test_a_deck_that_holds_one_phase_is_checked_in_that_phase_only():
    figures = {"op_error_phase2_mv": 1.2, "summing_cm_phase2_mv": 5.8}
    check_held(figures, phases=(2,))
    with pytest.raises(MeasurementError, match="summing_cm_phase1_mv"):
        check_held(figures)
    with pytest.raises(MeasurementError, match="phase 2 lies 6"):
        check_held(figures | {"op_error_phase2_mv": 6.0}, phases=(2,))
    with pytest.raises(MeasurementError, match="had not settled"):
        check_held(figures | {"summing_cm_phase2_mv": 21.0}, phases=(2,))
    with pytest.raises(MeasurementError, match="no held phase"):
        check_held(figures, phases=())
