from pathlib import Path

import pytest

from usvar.measure.oppoint import check_held_points, check_swings, main, markdown, read_table, summarise
from usvar.measure.records import MeasurementError, read_figures

HELD = Path(__file__).parents[1] / "cases" / "oppoint_held.txt"


def write_rows(path, rows):
    path.write_text("".join(f"{point} {device} {vds} {vdsat}\n" for point, device, vds, vdsat in rows))
    return path


def device_rows(device, quiescent, positive, negative):
    return [(point, device, *values) for point, values in
            (("quiescent", quiescent), ("positive", positive), ("negative", negative))]


def test_margins_in_millivolts(tmp_path):
    # a PMOS reads with negative voltages and counts by magnitude
    rows = device_rows("xtail", (-0.30, -0.14), (-0.30, -0.14), (-0.30, -0.14))
    rows += device_rows("xcascnp", (0.31, 0.10), (0.47, 0.10), (0.14, 0.10))
    summary = summarise(read_table(write_rows(tmp_path / "rows.txt", rows)))
    assert summary["margin_quiescent_mv"] == pytest.approx(160.0)
    assert summary["margin_peak_mv"] == pytest.approx(40.0)
    assert summary["devices"] == 2
    assert summary["devices_short"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(tmp_path, order):
    rows = device_rows("xsinkpa", (0.25, 0.20), (0.25, 0.20), (0.25, 0.20))
    rows += device_rows("xloadp", (0.24, 0.16), (0.24, 0.16), (0.24, 0.17))
    table = read_table(write_rows(tmp_path / "rows.txt", rows[::order]))
    summary = summarise(table)
    assert summary["margin_quiescent_mv"] == pytest.approx(50.0)
    assert summary["margin_peak_mv"] == pytest.approx(50.0)


def test_a_device_in_triode_at_a_peak_is_short(tmp_path):
    rows = device_rows("xcascnn", (0.31, 0.12), (0.48, 0.12), (0.11, 0.12))
    summary = summarise(read_table(write_rows(tmp_path / "rows.txt", rows)))
    assert summary["margin_peak_mv"] == pytest.approx(-10.0)
    assert summary["devices_short"] == 1
    assert "| triode |" in markdown(read_table(tmp_path / "rows.txt"))


def test_a_device_just_under_the_quiescent_limit_is_short(tmp_path):
    rows = device_rows("xsinkpb", (0.249, 0.20), (0.249, 0.20), (0.249, 0.20))
    assert summarise(read_table(write_rows(tmp_path / "rows.txt", rows)))["devices_short"] == 1


def test_command_line_writes_the_table(tmp_path, capsys):
    rows = device_rows("xinp", (0.49, 0.13), (0.49, 0.13), (0.49, 0.13))
    path = write_rows(tmp_path / "rows.txt", rows)
    assert main([str(path), "--held", str(HELD), "--markdown", str(tmp_path / "table.md")]) == 0
    assert "margin_quiescent_mv = 360" in capsys.readouterr().out
    assert "| xinp | 0.490 | 0.130 | 360 | saturation |" in (tmp_path / "table.md").read_text()


def test_a_missing_point_fails(tmp_path):
    rows = device_rows("xinp", (0.49, 0.13), (0.49, 0.13), (0.49, 0.13))[:2]
    with pytest.raises(MeasurementError, match="negative"):
        read_table(write_rows(tmp_path / "rows.txt", rows))


@pytest.mark.parametrize("text", ["", "quiescent xinp 0.4\n", "quiescent xinp high 0.1\n",
                                  "idle xinp 0.4 0.1\n", "quiescent xinp 0.4 0.1 7\n", "quiescent xinp nan 0.1\n"])
def test_garbled_or_empty_rows_fail(tmp_path, text, capsys):
    path = tmp_path / "rows.txt"
    path.write_text(text)
    assert main([str(path), "--held", str(HELD)]) != 0
    assert "error" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.txt"), "--held", str(HELD)]) != 0


def write_swings(path, rows):
    path.write_text("".join(f"{ota} {point} {swing} {common}\n" for ota, point, swing, common in rows))
    return path


PEAKS = {"xota1": 0.125, "xota2": 0.175}
SWINGS = [("xota1", "quiescent", 0.0, 0.0), ("xota1", "positive", 249.9, 0.01), ("xota1", "negative", -250.1, -0.02),
          ("xota2", "quiescent", 0.0001, 0.0), ("xota2", "positive", 349.8, 0.03), ("xota2", "negative", -350.0, -0.05)]


def test_swings_against_the_peaks(tmp_path):
    figures = check_swings(write_swings(tmp_path / "swings.txt", SWINGS), PEAKS)
    assert figures["swing_error_pct"] == pytest.approx(100 * 0.2 / 350)
    assert figures["common_mode_move_mv"] == pytest.approx(0.05)


@pytest.mark.parametrize("index, row, message", [
    (4, ("xota2", "positive", 250.0, 0.0), "swings 250"),
    (2, ("xota1", "negative", 250.0, 0.0), "swings 250"),
    (5, ("xota2", "negative", -350.0, 6.0), "common mode"),
])
def test_a_swing_off_its_peak_or_sign_fails(tmp_path, index, row, message):
    rows = list(SWINGS)
    rows[index] = row
    with pytest.raises(MeasurementError, match=message):
        check_swings(write_swings(tmp_path / "swings.txt", rows), PEAKS)


def test_a_missing_swing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="xota2 at negative"):
        check_swings(write_swings(tmp_path / "swings.txt", SWINGS[:-1]), PEAKS)


@pytest.mark.parametrize("text", ["xota3 positive 250 0\n", "xota1 positive high 0\n", "xota1 peak 250 0\n"])
def test_garbled_swings_fail(tmp_path, text):
    path = tmp_path / "swings.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        check_swings(path, PEAKS)


def test_command_line_checks_the_peaks(tmp_path, capsys):
    rows = device_rows("xota1.xinp", (0.49, 0.13), (0.49, 0.13), (0.49, 0.13))
    path = write_rows(tmp_path / "rows.txt", rows)
    (tmp_path / "peaks.txt").write_text("xota1 0.125\nxota2 0.175\n")
    write_swings(tmp_path / "swings.txt", SWINGS)
    held = ["--held", str(HELD)]
    assert main([str(path), *held, "--peaks", str(tmp_path / "peaks.txt"), "--swings", str(tmp_path / "swings.txt")]) == 0
    out = capsys.readouterr().out
    assert "peak_ota2_mv = 175" in out
    write_swings(tmp_path / "swings.txt", SWINGS[:3])
    assert main([str(path), *held, "--peaks", str(tmp_path / "peaks.txt"), "--swings", str(tmp_path / "swings.txt")]) != 0


# held points

def test_held_points_give_their_worst():
    figures = check_held_points(read_figures(HELD))
    assert figures["op_error_mv"] == pytest.approx(2.4)
    assert figures["summing_cm_mv"] == pytest.approx(4.6)


@pytest.mark.parametrize("first, second", [(0.8, 3.3), (3.3, 0.8)])
def test_worst_held_point_in_both_orders(first, second):
    figures = read_figures(HELD) | {"op_error_positive_mv": first, "op_error_negative_mv": second,
                                    "summing_cm_positive_mv": 5 * second, "summing_cm_negative_mv": 5 * first}
    worst = check_held_points(figures)
    assert worst["op_error_mv"] == pytest.approx(3.3)
    assert worst["summing_cm_mv"] == pytest.approx(5 * max(first, second))


@pytest.mark.parametrize("change, message", [
    # the voided slow_cold sample: outputs near ground, summing nodes far from VCMI
    ({"summing_cm_phase2_mv": 49.0}, "had not settled"),
    ({"op_error_phase2_mv": 5.2}, "phase 2"),
    ({"converged_positive": 0}, "at positive did not converge"),
    ({"op_error_negative_mv": 5.2}, "at negative lies 5.2 mV"),
    ({"op_error_quiescent_mv": 510.0}, "at quiescent lies 510 mV"),
    ({"summing_cm_quiescent_mv": 280.0}, "280 mV from VCMI at quiescent"),
    ({"summing_cm_positive_mv": 20.5}, "at positive"),
])
def test_a_held_point_off_its_place_fails(change, message):
    with pytest.raises(MeasurementError, match=message):
        check_held_points(read_figures(HELD) | change)


@pytest.mark.parametrize("name", ["summing_cm_phase2_mv", "op_error_phase2_mv", "converged_negative",
                                  "op_error_positive_mv", "summing_cm_quiescent_mv"])
def test_a_missing_held_figure_fails(name):
    figures = read_figures(HELD)
    del figures[name]
    with pytest.raises(MeasurementError, match=name):
        check_held_points(figures)


def test_command_line_needs_and_checks_the_held_point(tmp_path, capsys):
    path = write_rows(tmp_path / "rows.txt", device_rows("xinp", (0.49, 0.13), (0.49, 0.13), (0.49, 0.13)))
    with pytest.raises(SystemExit):
        main([str(path)])
    held = tmp_path / "held.txt"
    held.write_text(HELD.read_text().replace("converged_negative 1", "converged_negative 0"))
    assert main([str(path), "--held", str(held)]) != 0
    assert "at negative did not converge" in capsys.readouterr().err
    held.write_text(HELD.read_text().replace("op_error_positive_mv 1.9", "op_error_positive_mv high"))
    assert main([str(path), "--held", str(held)]) != 0
    assert main([str(path), "--held", str(tmp_path / "none.txt")]) != 0
