# -----------------------------------------------------------------------------
# test_sensitivity.py : pair sensitivities and their rectified offset
# -----------------------------------------------------------------------------

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sensitivity  # noqa: E402
from wrdata import write_table  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "sensitivity")


def read(name):
    with open(os.path.join(CASE, name)) as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Combining arithmetic
# -----------------------------------------------------------------------------

def test_sensitivity_per_millivolt():
    # 17.5 mV at OUT's scale is 1.75 mT, over 5 mV of gate offset
    assert sensitivity.sensitivity_mt_per_mv(17.5) == pytest.approx(0.35)
    assert sensitivity.sensitivity_mt_per_mv(-17.5) == pytest.approx(-0.35)
    assert sensitivity.sensitivity_mt_per_mv(7.0, offset_mv=10.0) == pytest.approx(0.07)


def test_threshold_sigma_of_the_pair_sizes():
    # 12 mV um over sqrt(160 x 0.5) and 8.2 mV um over sqrt(60 x 0.5)
    pmos = sensitivity.Device("XMpa1", "PMOS", "a", 1, 160, 0.5)
    nmos = sensitivity.Device("XMna1", "NMOS", "a", 1, 60, 0.5)
    assert sensitivity.threshold_sigma_mv(12e-3, pmos) == pytest.approx(1.3416, abs=1e-4)
    assert sensitivity.threshold_sigma_mv(8.2e-3, nmos) == pytest.approx(1.4971, abs=1e-4)
    twice = sensitivity.Device("XMpa1", "PMOS", "a", 1, 160, 0.5, mult=2)
    assert sensitivity.threshold_sigma_mv(12e-3, twice) == pytest.approx(1.3416 / math.sqrt(2), abs=1e-4)


def test_pair_sigma_is_sensitivity_times_difference_sigma():
    # equal and opposite: 0.7 mT/mV times sqrt(2) x 1.3416 mV = 1.328 mT
    assert sensitivity.pair_sigma_mt(0.7, 1.3416, -0.7, 1.3416) == pytest.approx(1.3282, abs=1e-3)
    # unequal: sqrt((0.6 x 2)^2 + (0.8 x 2)^2) = 2
    assert sensitivity.pair_sigma_mt(0.6, 2.0, -0.8, 2.0) == pytest.approx(2.0)
    assert sensitivity.pair_sigma_mt(-0.8, 2.0, 0.6, 2.0) == pytest.approx(2.0)


def test_total_counts_each_pair_with_its_twin():
    measured = {("PMOS", 1): 3.0, ("NMOS", 1): 4.0, ("PMOS", 2): 1.0, ("NMOS", 2): 2.0}
    assert sensitivity.total_sigma_mt(measured) == pytest.approx(math.sqrt(60))
    # a stage measured on its own replaces its twin's figure
    own = {**measured, ("PMOS", 5): 0.0}
    assert sensitivity.total_sigma_mt(own) == pytest.approx(math.sqrt(51))


def test_total_without_a_pair_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.total_sigma_mt({("PMOS", 1): 3.0, ("NMOS", 1): 4.0, ("PMOS", 2): 1.0})


def test_design_review_figures_give_about_three_mt():
    # 0.7 and 0.8 mT/mV at stage 1, half that at stage 2, kit sizes:
    # 1.328, 1.694, 0.664 and 0.847 mT, each twice
    cells = read("cells.spice")
    pmos = sensitivity.device_size(cells, "XMpa1")
    nmos = sensitivity.device_size(cells, "XMna1")
    p, n = sensitivity.threshold_sigma_mv(12e-3, pmos), sensitivity.threshold_sigma_mv(8.2e-3, nmos)
    pairs = {("PMOS", 1): sensitivity.pair_sigma_mt(0.7, p, -0.7, p),
             ("NMOS", 1): sensitivity.pair_sigma_mt(0.8, n, -0.8, n),
             ("PMOS", 2): sensitivity.pair_sigma_mt(0.35, p, -0.35, p),
             ("NMOS", 2): sensitivity.pair_sigma_mt(0.4, n, -0.4, n)}
    assert sensitivity.total_sigma_mt(pairs) == pytest.approx(3.403, abs=0.002)


def test_pairs_group_devices_in_either_order():
    devices = [sensitivity.Device("XMpa1", "PMOS", "a", 1, 160, 0.5),
               sensitivity.Device("XMpb1", "PMOS", "b", 1, 160, 0.5),
               sensitivity.Device("XMna2", "NMOS", "a", 2, 60, 0.5)]
    sens = {"XMpa1": 0.7, "XMpb1": -0.5, "XMna2": 0.3}
    coefficients = {"PMOS": 12e-3, "NMOS": 8.2e-3}
    for order in (devices, devices[::-1]):
        result = sensitivity.pairs(order, sens, coefficients)
        assert len(result) == 1
        pair = result[0]
        assert (pair.device_a.name, pair.sens_a, pair.sens_b) == ("XMpa1", 0.7, -0.5)
        assert pair.difference_mv == pytest.approx(1.8974, abs=1e-4)
        assert pair.sigma_mt == pytest.approx(math.hypot(0.7, 0.5) * 1.3416, abs=1e-3)


# -----------------------------------------------------------------------------
# Copies
# -----------------------------------------------------------------------------

def test_gate_source_goes_on_the_stages_device_only():
    text = sensitivity.insert_gate_source(read("cells.spice"), "XMpa1", 5.0)
    lines = text.splitlines()
    assert "XMpa1 t1 pa cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1" in lines
    index = lines.index("XMpa1 t1 pa_offset_xmpa1 cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 "
                        "nf=8 ad=29 as=23.2 pd=202.9 ps=162.32")
    assert lines[index + 1] == "Vgate_xmpa1 pa_offset_xmpa1 pa dc 0.005"


def test_gate_source_on_a_missing_device_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.insert_gate_source(read("cells.spice"), "XMpb2", 5.0)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.insert_gate_source("XMpa1 t1 pa cp1 vdd pfet\n", "XMpa1", 5.0)
    doubled = read("cells.spice").replace(".ends stages", "XMpb1 t5 pb cp1 vdd x\n.ends stages")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.insert_gate_source(doubled, "XMpb1", 5.0)


def test_device_size_and_bad_devices():
    device = sensitivity.device_size(read("cells.spice"), "XMna1")
    assert (device.kind, device.side, device.stage, device.width, device.length) == ("NMOS", "a", 1, 60, 0.5)
    for name in ("XMnb1", "XMpa2", "XMpc3", "XMpa6", "Xpa1"):
        with pytest.raises(sensitivity.SensitivityError):
            sensitivity.device_size(read("cells.spice"), name)


def test_saved_output_and_a_deck_without_its_lines():
    deck = sensitivity.save_pout(read("run.sp")).splitlines()
    assert ".save v(out) v(s1) v(vref) i(vt1) v(xdut.pout)" in deck
    assert deck[deck.index("wrdata chop.txt v(out) v(s1) v(vref) iplate") + 1] == \
        "wrdata pout.txt v(xdut.pout) v(vref)"
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.save_pout(read("run.sp").replace("wrdata chop.txt", "wrdata other.txt"))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.save_pout(read("run.sp").replace(".save", "* .save"))


def test_copy_without_its_run_folder_fails(tmp_path):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.make_copy(str(tmp_path / "none"), str(tmp_path / ".spiceinit"), str(tmp_path / "copy"))


def test_copy_holds_deck_cells_and_spiceinit(tmp_path):
    source = tmp_path / "tt"
    shutil.copytree(CASE, source)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    sensitivity.make_copy(str(source), str(tmp_path / ".spiceinit"), str(tmp_path / "copy"), "XMna1")
    assert (tmp_path / "copy" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
    assert "Vgate_xmna1 na_offset_xmna1 na dc 0.005" in (tmp_path / "copy" / "cells.spice").read_text()
    assert "wrdata pout.txt" in (tmp_path / "copy" / "run.sp").read_text()


# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------

def test_output_average_over_the_last_microsecond(tmp_path):
    # pout less vref is 50 mV until 3 us, then 2 mV
    t = np.linspace(0, 4e-6, 4001)
    vref = np.full_like(t, 1.65)
    pout = vref + np.where(t < 3e-6 - 1e-12, 0.05, 0.002)
    write_table(tmp_path / "pout.txt", t, pout, vref)
    assert sensitivity.pout_average_mv(str(tmp_path)) == pytest.approx(2.0, abs=0.05)


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(sensitivity.measure.MeasureError):
        sensitivity.pout_average_mv(str(tmp_path))
    (tmp_path / "pout.txt").write_text("0 1.6 0 1.65\n1e-6 x 1e-6 1.65\n")
    with pytest.raises(sensitivity.measure.MeasureError):
        sensitivity.pout_average_mv(str(tmp_path))


def test_bench_dip_read_and_refused(tmp_path):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.bench_dip(str(tmp_path))
    (tmp_path / "post.log").write_text("ripple_mt_pp = 0.09\ndip_pct = 4.59225\n")
    assert sensitivity.bench_dip(str(tmp_path)) == pytest.approx(4.59225)
    (tmp_path / "post.log").write_text("dip_pct = nan%\n")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.bench_dip(str(tmp_path))


# -----------------------------------------------------------------------------
# Kit coefficients
# -----------------------------------------------------------------------------

def test_coefficients_from_model_files():
    global_text, fet_text = read("models_global.spice"), read("models_fet.spice")
    assert sensitivity.threshold_coefficient(global_text, fet_text, "sky130_fd_pr__pfet_g5v0d10v5") == 12e-3
    assert sensitivity.threshold_coefficient(global_text, fet_text, "sky130_fd_pr__nfet_g5v0d10v5") == 8.2e-3
    assert sensitivity.model_files(read("run.sp")) == ("/kit/continuous/models_global.spice",
                                                       "/kit/continuous/models_fet.spice")


def test_coefficient_without_its_area_law_or_number_fails():
    global_text, fet_text = read("models_global.spice"), read("models_fet.spice")
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nokit_g5v0d10v5"):
        with pytest.raises(sensitivity.SensitivityError):
            sensitivity.threshold_coefficient(global_text, fet_text, model)
    garbled = global_text.replace("1.200e-02", "twelve")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.threshold_coefficient(garbled, fet_text, "sky130_fd_pr__pfet_g5v0d10v5")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.model_files(read("run.sp").replace("models_fet", "models_other"))


def test_coefficients_of_the_installed_kit():
    folder = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous")
    with open(os.path.join(folder, "models_global.spice")) as handle:
        global_text = handle.read()
    with open(os.path.join(folder, "models_fet.spice")) as handle:
        fet_text = handle.read()
    assert sensitivity.threshold_coefficient(global_text, fet_text, "sky130_fd_pr__pfet_g5v0d10v5") == 12e-3
    assert sensitivity.threshold_coefficient(global_text, fet_text, "sky130_fd_pr__nfet_g5v0d10v5") == 8.2e-3
