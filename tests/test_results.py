# -----------------------------------------------------------------------------
# test_results.py : pending list, row spread and ranges behind the tables
# -----------------------------------------------------------------------------

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results  # noqa: E402


def entries(*pairs):
    return [{"row": "r", "where": where, "value": value, "unit": "", "netlist": "schematic"}
            for where, value in pairs]


def test_first_clause_keeps_parentheses():
    text = "worst 12.0% at fast (10.7% at tt; 8.1% at slow_cold), chop bench; attempt 1 tied"
    assert results.first_clause(text) == "worst 12.0% at fast (10.7% at tt; 8.1% at slow_cold), chop bench"
    assert results.first_clause("no model bench yet") == "no model bench yet"


def test_pending_known_answer_and_garbled(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\n\nriesh:spec:s1_excursion   worst 10.96 mV at fast; attempt 1\n"
                    "model    the model is not built\n")
    assert results.pending_items(str(path)) == [
        ("riesh:spec:s1_excursion", "worst 10.96 mV at fast; attempt 1"),
        ("model", "the model is not built")]
    path.write_text("riesh:spec:s1_excursion\n")
    with pytest.raises(results.ResultError):
        results.pending_items(str(path))
    with pytest.raises(results.ResultError):
        results.pending_items(str(tmp_path / "none"))


def test_spread_typical_is_the_tt_sample_mean():
    row = {"name": "r", "min": 9.7, "max": 10.3, "samples": 6}
    least, typical, greatest = results.spread(row, entries(("tt sample 1", 10.0), ("tt sample 2", 10.2),
                                                           ("slow sample 1", 9.8)))
    assert (least, greatest) == (9.8, 10.2)
    assert typical == pytest.approx(10.1)


def test_spread_typical_is_the_worst_tt_value_in_both_orders():
    row = {"name": "r", "min": 0}
    for order in (((("tt", 500.0), ("tt", 444.9))), (("tt", 444.9), ("tt", 500.0))):
        assert results.spread(row, entries(*order, ("slow", 57.1)))[1] == 444.9


def test_spread_without_values():
    assert results.spread({"name": "r", "max": 1}, []) == (None, None, None)


def test_markers_must_be_present_once():
    marks = {"results": ("<!-- a -->", "<!-- b -->")}
    assert results.replace("x <!-- a -->\nold\n<!-- b --> y", marks, "results", "new", "t") \
        == "x <!-- a -->\nnew\n<!-- b --> y"
    with pytest.raises(results.ResultError):
        results.replace("x <!-- a --> y", marks, "results", "new", "t")
    with pytest.raises(results.ResultError):
        results.replace("<!-- a --><!-- b --><!-- a --><!-- b -->", marks, "results", "new", "t")


class FakeRun:
    config = "riesh"


def test_open_items_of_another_configuration():
    result = results.Result(row={"name": "ripple", "max": 0.5, "unit": "mT"}, run=FakeRun(),
                            worst="0.9 mT", where="slow", status="missed", view="schematic")
    table = results.open_table([("riesh:spec:ripple", "worst 0.9 mT; cause"),
                                ("crossings:spec:edge", "2.98 ns at fast_hot; cause"),
                                ("model", "not built")], [result])
    assert "0.9 mT at slow" in table
    assert "outside CI, signoff/crossings.toml" in table
    assert "not built" in table
    with pytest.raises(results.ResultError):
        results.open_table([("riesh:spec:nosuchrow", "text")], [result])


def test_headroom_sweep_end_reads_in_words():
    row = {"name": "headroom"}
    assert results.row_number(row, 300.0) == "no fall within 300"
    assert results.row_number(row, 299.9996) == "no fall within 300"
    assert results.row_number(row, 56.7) == "56.7"
    assert results.row_number(row, 298.0) == "298"
    assert results.row_number({"name": "bandwidth"}, 300.0) == "300"
    assert results.row_number(row, None) == ""


def test_printed_range_known_answer_in_both_orders():
    row = {"name": "offset_untrimmed", "unit": "mT", "stretch": True}
    values = [("tt sample 1", -1.69683), ("fast sample 4", 10.98), ("slow sample 2", -3.31)]
    for order in (values, values[::-1]):
        assert results.printed_range(row, entries(*order)) == (
            "-3.31 to 10.98 mT", "lowest slow sample 2, highest fast sample 4")


def test_printed_range_of_one_value():
    row = {"name": "level_buffer_step", "unit": "mV", "stretch": True}
    assert results.printed_range(row, entries(("tt", 4.793), ("tt", 4.793))) == ("4.793 mV", "tt")


def test_printed_range_missing_or_garbled():
    row = {"name": "r", "unit": "mV", "stretch": True}
    with pytest.raises(results.ResultError):
        results.printed_range(row, [])
    for garbled in (entries(("tt", float("nan"))), entries(("tt", "4.8")), entries(("", 4.8)),
                    [{"row": "r", "value": 4.8}]):
        with pytest.raises(results.ResultError):
            results.printed_range(row, garbled)


class ReportRun:
    config = "riesh"

    def __init__(self, folder, rows, items, values):
        self.report = str(folder / "report.json")
        self.values = values
        self._rows = rows
        (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))

    def rows(self):
        return self._rows

    def view(self, bench, netlist):
        return netlist


def test_collect_prints_the_range_of_printed_rows_only(tmp_path):
    rows = [{"name": "step", "figure": "levelbuf.step_mv", "stretch": True, "unit": "mV"},
            {"name": "kick", "figure": "levels.kick_mv", "max": 10, "unit": "mV"}]
    items = [{"name": "step", "status": "pass",
              "text": "row step, measured on the schematic: 5.334 mV (no limit) at fast; 2 values"},
             {"name": "kick", "status": "pass",
              "text": "row kick, met on the schematic: 4.404 mV (at most 10) at tt; 4 values"}]
    values = [dict(entry, row="step") for entry in entries(("fast", 5.334), ("tt", 4.793), ("fast", 5.3537))]
    values += [dict(entry, row="kick") for entry in entries(("tt", 1.828), ("tt", 4.404))]
    found = {result.name: result for result in
             results.collect(ReportRun(tmp_path, rows, items, values), set())}
    assert (found["step"].worst, found["step"].where) == ("4.793 to 5.354 mV", "lowest tt, highest fast")
    assert (found["kick"].worst, found["kick"].where) == ("4.404 mV", "tt")
    with pytest.raises(results.ResultError):
        results.collect(ReportRun(tmp_path, rows, items, values[3:]), set())
