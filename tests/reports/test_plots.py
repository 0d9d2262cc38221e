from pathlib import Path

import pytest

from usvar.reports.plots import spur_rejection, spur_rows, worst_sample
from usvar.measure.records import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["typical", "slow_cold", "fast_hot"]


def write_tree(run, rejection, skip=None):
    """psr run folders as a sign-off run leaves them, one post.log each."""
    for corner, values in rejection.items():
        for number, value in enumerate(values, start=1):
            if (corner, number) == skip:
                continue
            folder = run / "psr" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"spur_mvpp = {20 / 10 ** (value / 20):.6g}\nrejection_db = {value}\n")
    return run


TREE = {"typical": [61.0, 70.4, 65.8, 59.4, 62.8],
        "slow_cold": [58.2, 59.6, 58.4, 56.7, 69.8],
        "fast_hot": [62.6, 72.3, 75.3, 56.6, 59.5]}


def test_every_sample_in_order(tmp_path):
    run = write_tree(tmp_path, TREE)
    assert spur_rejection(run, CORNERS, 5) == TREE
    assert worst_sample(TREE) == ("fast_hot", 4, 56.6)


@pytest.mark.parametrize("low, high", [(("slow_cold", 2), ("fast_hot", 5)), (("fast_hot", 5), ("slow_cold", 2))])
def test_worst_in_both_orders(tmp_path, low, high):
    tree = {corner: [70.0] * 5 for corner in CORNERS}
    tree[low[0]][low[1] - 1] = 50.0
    tree[high[0]][high[1] - 1] = 55.0
    found = spur_rejection(write_tree(tmp_path, tree), CORNERS, 5)
    assert worst_sample(found) == (*low, 50.0)


def test_a_missing_sample_fails(tmp_path):
    run = write_tree(tmp_path, TREE, skip=("slow_cold", 5))
    with pytest.raises(MeasurementError, match="slow_cold_sample_5"):
        spur_rejection(run, CORNERS, 5)


def test_fewer_samples_than_the_row_fails(tmp_path):
    run = write_tree(tmp_path, {corner: values[:4] for corner, values in TREE.items()})
    with pytest.raises(MeasurementError, match="typical_sample_5"):
        spur_rejection(run, CORNERS, 5)


@pytest.mark.parametrize(
    "text, message",
    [("spur_mvpp = 0.02\n", "no rejection_db"), ("rejection_db = 6x\n", "not a finite"),
     ("error: the tone at 36600 Hz cannot be told from the decaying mode\n", "cannot be told")],
    ids=["no_figure", "garbled", "failed_fit"],
)
def test_a_bad_post_log_fails(tmp_path, text, message):
    run = write_tree(tmp_path, TREE)
    (run / "psr" / "fast_hot_sample_3" / "post.log").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        spur_rejection(run, CORNERS, 5)


def test_rows_of_the_limits_file():
    rows = spur_rows(ROOT / "signoff" / "usvar.limits.toml")
    assert rows["supply_spur"]["min"] == 46
    assert rows["supply_spur_stretch"]["min"] == 60
    assert rows["supply_spur"]["corners"] == CORNERS + ["slow_hot"]
    assert rows["supply_spur"]["samples"] == 5


def test_limits_without_the_rows_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "supply_spur"\nfigure = "psr.rejection_db"\nmin = 46\n')
    with pytest.raises(MeasurementError, match="supply_spur_stretch"):
        spur_rows(limits)
    with pytest.raises(MeasurementError, match="cannot read"):
        spur_rows(tmp_path / "none.toml")


# The rejection curve's record

def test_psr_curve_rows(cases):
    from usvar.reports.plots import read_psr_curve

    header, rows = read_psr_curve(cases / "psr_curve_record.txt")
    assert header.startswith("Recorded by make record-psr_curve (commit 0000000)")
    assert [(row["frequency_hz"], row["read_hz"], row["source"], row["status"]) for row in rows] == [
        (10e3, 10e3, "transistors", "ok"), (36.6e3, 36.6e3, "transistors", "ok"),
        (963.4e3, 36.6e3, "transistors", "unresolved"), (1036.6e3, 36.6e3, "transistors", "stopped"),
        (100.0, 100.0, "model", "ok")]
    assert rows[1]["rejection_db"] == 60.0 and rows[3]["rejection_db"] is None and rows[4]["error_mvpp"] is None


@pytest.mark.parametrize("change", ["garbled", "no_table", "short_row", "no_figure", "empty"])
def test_psr_curve_refuses_a_bad_record(cases, tmp_path, change):
    from usvar.reports.plots import read_psr_curve

    text = (cases / "psr_curve_record.txt").read_text()
    record = {"garbled": cases / "psr_curve_garbled.txt", "no_table": tmp_path / "record.txt",
              "short_row": tmp_path / "record.txt", "no_figure": tmp_path / "record.txt",
              "empty": cases / "empty.txt"}[change]
    if change == "no_table":
        record.write_text(text.replace("frequency_hz read_hz", "frequency read_hz"))
    elif change == "short_row":
        record.write_text(text.replace(" 290.0 ok", " ok"))
    elif change == "no_figure":
        record.write_text(text.replace("0.02 60.00 0.0003", "- - 0.0003"))
    with pytest.raises(MeasurementError):
        read_psr_curve(record)
