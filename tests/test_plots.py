# -----------------------------------------------------------------------------
# test_plots.py : log parsing and worst place behind the datasheet curves
# -----------------------------------------------------------------------------

import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402
import runs  # noqa: E402
from wrdata import write_table  # noqa: E402


class FakeRun:
    def __init__(self, rows, values):
        self._rows = rows
        self.values = values

    def rows(self):
        return self._rows


def write(path, text):
    path.write_text(text)
    return str(path)


# -----------------------------------------------------------------------------
# Figures in a log
# -----------------------------------------------------------------------------

def test_figures_known_answer(tmp_path):
    path = write(tmp_path / "command.log",
                 "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                 "bias_code = 13\nofs_code = 30\n"
                 "sens_ibias_mv_per_mt = 9.903\nsens_ibias_mv_per_mt = 10.013\n")
    figures = plots.read_figures(path)
    assert figures["bias_code"] == [13.0]
    assert figures["sens_ibias_mv_per_mt"] == [9.903, 10.013]
    assert "Doing" not in figures


def test_figures_garbled_or_missing_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(write(tmp_path / "bad.log", "bias_code = 13\nofs_code = thirty\n"))
    with pytest.raises(plots.PlotError):
        plots.read_figures(write(tmp_path / "nan.log", "offset_mt = nan\n"))
    with pytest.raises(plots.PlotError):
        plots.read_figures(write(tmp_path / "empty.log", "Note: nothing printed\n"))
    with pytest.raises(plots.PlotError):
        plots.read_figures(str(tmp_path / "none.log"))


# -----------------------------------------------------------------------------
# Noise contributors
# -----------------------------------------------------------------------------

def test_contributors_largest_first_in_both_orders(tmp_path):
    lines = ["contributor xplate: 11.5 nV/rtHz at S2", "contributor xdut.xstages.xmn1: 12.9 nV/rtHz at S2"]
    for order in (lines, lines[::-1]):
        path = write(tmp_path / "post.log", "\n".join(["contributor_nv = 12.9"] + order) + "\n")
        assert plots.read_contributors(path) == [("xdut.xstages.xmn1", 12.9), ("xplate", 11.5)]


def test_contributors_garbled_or_missing_fail(tmp_path):
    for text in ("contributor xplate: nan nV/rtHz at S2\n", "contributor xplate 11.5 nV\n",
                 "contributor xplate: -3 nV/rtHz at S2\n", "contributor_nv = 12.9\n"):
        with pytest.raises(plots.PlotError):
            plots.read_contributors(write(tmp_path / "post.log", text))
    with pytest.raises(plots.PlotError):
        plots.read_contributors(str(tmp_path / "none.log"))


# -----------------------------------------------------------------------------
# Worst place of a row
# -----------------------------------------------------------------------------

def entries(row, *pairs):
    return [{"row": row, "where": where, "value": value, "unit": "", "netlist": "schematic"}
            for where, value in pairs]


def test_worst_place_of_a_maximum_row_in_both_orders():
    rows = [{"name": "ripple", "figure": "chop.ripple_mt_pp", "max": 0.5}]
    pairs = [("tt sample 1", 0.21), ("slow_cold sample 4", 0.30)]
    for order in (pairs, pairs[::-1]):
        assert plots.worst_place(FakeRun(rows, entries("ripple", *order)), "chop.ripple_mt_pp") \
            == "slow_cold sample 4"


def test_worst_place_of_a_minimum_row_in_both_orders():
    rows = [{"name": "bandwidth", "figure": "ac.bw_khz", "min": 200}]
    pairs = [("slow", 231.5), ("fast", 422.3)]
    for order in (pairs, pairs[::-1]):
        assert plots.worst_place(FakeRun(rows, entries("bandwidth", *order)), "ac.bw_khz") == "slow"


def test_worst_place_without_row_or_values_fails():
    rows = [{"name": "ripple", "figure": "chop.ripple_mt_pp", "max": 0.5}]
    with pytest.raises(plots.PlotError):
        plots.worst_place(FakeRun(rows, entries("ripple", ("tt", 0.2))), "noise.nt_per_rthz")
    with pytest.raises(plots.PlotError):
        plots.worst_place(FakeRun(rows, []), "chop.ripple_mt_pp")


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def test_sample_folder_of_a_place():
    assert runs.sample_folder("slow_cold sample 4") == "slow_cold_sample_4"
    assert runs.sample_folder("tt") == "tt"
    with pytest.raises(runs.RunError):
        runs.sample_folder("slow, 3sigma of 30 samples")


def test_view_from_the_bench_cells(tmp_path):
    spec = tmp_path / "spec"
    for bench, text in (("ac", "* stages, extracted by the project\n.subckt stages a b\n"),
                        ("preamp", "* preamp\n.subckt preamp a b\n")):
        (spec / bench / "tt").mkdir(parents=True)
        (spec / bench / "tt" / "cells.spice").write_text(text)
    run = runs.Run(config="riesh", spec=str(spec), commit="abc1234")
    assert run.view("ac", "schematic") == "array extracted, other blocks schematic"
    assert run.view("preamp", "schematic") == "schematic"
    assert run.view("array", "layout") == "extracted"
    with pytest.raises(runs.RunError):
        run.view("ac", "netlist")
    with pytest.raises(runs.RunError):
        run.view("dc", "schematic")


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbandwidth,tt,fast,kHz,schematic\n")
    with pytest.raises(runs.RunError):
        runs.read_values(str(path))
    path.write_text("row,where,value,unit,netlist\nbandwidth,tt,312.9\n")
    with pytest.raises(runs.RunError):
        runs.read_values(str(path))
    path.write_text("row,where,value,unit,netlist\nbandwidth,tt,312.9,kHz,schematic\n")
    assert runs.read_values(str(path))[0]["value"] == 312.9


def test_missing_table_draws_nothing(tmp_path):
    spec = tmp_path / "riesh" / "spec"
    spec.mkdir(parents=True)
    (tmp_path / "riesh" / "report.json").write_text(json.dumps({"name": "riesh", "inputs": {}}))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nnonlinearity,tt,0.0002,%,schematic\n")
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(spec), "--commit", "abc1234", "--out", str(out)]) == 1
    assert plots.main([str(tmp_path / "none"), "--commit", "abc1234", "--out", str(out)]) == 1
    assert list(out.iterdir()) == []


# -----------------------------------------------------------------------------
# Wake-up curves
# -----------------------------------------------------------------------------

class FolderRun:
    def __init__(self, folder):
        self.folder = folder

    def bench(self, name):
        return os.path.join(self.folder, name)


def write_wake(folder, out_op="1.65 1.7e-3"):
    corner = folder / "startup" / "tt"
    corner.mkdir(parents=True)
    (corner / "startup_op.txt").write_text(out_op)
    t = np.linspace(0, 21.5e-6, 10751)
    after = np.clip(t - 0.5e-6, 0, None)
    pd = np.where(t < 0.5e-6, 3.3, 0.0)
    for held, sign in (("low", 1), ("high", -1)):
        write_table(corner / f"wake_{held}.txt", t, 1.65 + sign * 0.02 * np.exp(-after / 2e-6),
                    1.7e-3 * (1 - 0.5 * np.exp(-after / 1e-6)), pd)


def test_wakeup_curves_known_answer(tmp_path):
    write_wake(tmp_path)
    data = plots.load_wakeup(FolderRun(str(tmp_path)))
    for held, sign in (("low", 1), ("high", -1)):
        curve = data["curves"][held]
        index = np.argmin(np.abs(curve["time"] - 4e-6))
        # 20 mV at 10 mV/mT is 2 mT, over exp(2) at 4 us, averaged over the period before
        assert curve["out_mt"][index] == pytest.approx(sign * 2 * np.exp(-(4e-6 - 0.125e-6) / 2e-6), rel=0.01)
        assert curve["current_pct"][index] == pytest.approx(-50 * np.exp(-(4e-6 - 0.125e-6) / 1e-6), rel=0.02)


def test_wakeup_curves_missing_or_garbled_fail(tmp_path):
    with pytest.raises(plots.measure.MeasureError):
        plots.load_wakeup(FolderRun(str(tmp_path)))
    write_wake(tmp_path, out_op="1.65")
    with pytest.raises(plots.measure.MeasureError):
        plots.load_wakeup(FolderRun(str(tmp_path)))
