import numpy as np
import pytest

from conftest import CASES
from usvar.measure.records import MeasurementError, read_wrdata


def test_names_line_is_skipped_and_rows_kept_in_order():
    table = read_wrdata(CASES / "wrdata_named.txt")
    assert table.shape == (2, 2)
    assert table[:, 1] == pytest.approx([0.6, -0.601])


def test_plain_rows_are_read_from_the_first_line():
    table = read_wrdata(CASES / "summing_settled.txt")
    assert np.all(np.diff(table[:, 0]) > 0)


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled_first.txt", "line 1: not a row of numbers"),
    ("wrdata_message_first.txt", "line 1: not a row of numbers"),
    ("wrdata_names_short.txt", "1 names in the first line for 2 columns"),
    ("garbled.txt", "not a row of numbers"),
    ("header_only.txt", "no data rows"),
])
def test_garbled_first_lines_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)
