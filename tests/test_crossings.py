# -----------------------------------------------------------------------------
# test_crossings.py : worst value and status in the crossings table
# -----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import crossings  # noqa: E402

ROWS = [{"name": "pm", "min": 50, "unit": "deg"}, {"name": "edge", "max": 5, "unit": "ns"}]


def entries(*values):
    return [{"row": row, "where": corner, "value": str(value)} for row, corner, value in values]


def test_worst_of_a_minimum_row_in_both_orders():
    for order in ((60, 52), (52, 60)):
        lines = crossings.table(entries(*[("pm", "hot", value) for value in order]), ROWS, ["hot"])
        assert "     - 52, met" in lines


def test_worst_of_a_maximum_row_and_a_miss():
    lines = crossings.table(entries(("edge", "hot", 4.0), ("edge", "hot", 6.5)), ROWS, ["hot"])
    assert "     - 6.5, missed" in lines


def test_unknown_row_or_corner_and_no_values_fail():
    with pytest.raises(ValueError):
        crossings.table(entries(("gain", "hot", 1.0)), ROWS, ["hot"])
    with pytest.raises(ValueError):
        crossings.table(entries(("pm", "tt", 60)), ROWS, ["hot"])
    with pytest.raises(ValueError):
        crossings.table([], ROWS, ["hot"])
