import pytest

from conftest import CASES
from usvar.layout.straps import changes, main, read
from usvar.measure.records import MeasurementError

TEXT = (CASES / "straps_record.txt").read_text()


def test_each_sample_against_itself_without_the_strap():
    by_run = {(strap, run): change for strap, run, change in changes(read(TEXT))}
    assert len(by_run) == 4
    assert by_run[("edge", "typical_sample_1")] == pytest.approx(-0.07)
    assert by_run[("edge", "typical_sample_2")] == pytest.approx(-0.21)
    assert by_run[("branch", "typical_sample_1")] == pytest.approx(0.05)


@pytest.mark.parametrize("with_strap", ["59.30", "61.64"])
def test_a_move_of_a_decibel_either_way_fails(tmp_path, with_strap):
    path = tmp_path / "record.txt"
    path.write_text(TEXT.replace("rejection_db = 60.40", f"rejection_db = {with_strap}"))
    assert main([str(path)]) == 1
    path.write_text(TEXT)
    assert main([str(path)]) == 0


@pytest.mark.parametrize("text", [
    TEXT.replace("none:", "other:"),
    TEXT.replace("typical_sample_2: spur_mvpp = 0.0033 rejection_db = 75.60 cpu_s = 176.3 \n", ""),
    TEXT.replace("rejection_db = 75.60", "rejection_db = lots"),
    TEXT.replace("rejection_db = 75.60", "spur = 75.60"),
    TEXT.split("edge:")[0],
    "",
])
def test_a_garbled_or_short_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    assert main([str(path)]) == 2
    with pytest.raises(MeasurementError):
        read(text)
