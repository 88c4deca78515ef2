# -----------------------------------------------------------------------------
# test_model.py : channel model, its runner and trim on model readings
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess

import numpy as np
import pytest

from model import bench, runner
from trim import procedure

TYPICAL = runner.read_parameters(os.path.join(os.path.dirname(__file__), "cases", "model_typical.params"))

# (1 - L) G_H I16 A, in mV/mT
SENS_MV_PER_MT = 0.97 * 117.0 * 1.7e-3 * 51.0

@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    return runner.ModelReadings(TYPICAL, str(tmp_path_factory.mktemp("typical")))


def plusargs(bias="10000", ofs="100000", clock="run"):
    return {"stimulus": "ramp", "clock": clock, "bias": bias, "ofs": ofs, "field_mt": 0.0,
            "field_to_mt": 0.0, "edge_s": 0.0, "ramp_s": 0.0, "start_s": 0.0, "stop_s": 1e-6}


def numbers_printed(text):
    """Lines made of numbers only, as a row of the table would be."""
    printed = []
    for line in text.splitlines():
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            continue
        if values:
            printed.append(line)
    return printed


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_sensitivity_from_the_equations(readings):
    assert runner.sensitivity(readings.model) == pytest.approx(SENS_MV_PER_MT, rel=2e-3)


def test_reading_follows_the_field_with_the_right_sign(readings):
    zero = readings.read(0.0, 16, 32)
    high = readings.read(20.0, 16, 32)
    assert zero == pytest.approx(1.65, abs=1e-6)
    assert 1e3 * (high - zero) / 20.0 == pytest.approx(SENS_MV_PER_MT, rel=2e-3)


def test_offset_step_raises_out_above_32(readings):
    below, zero, above = (readings.read(0.0, 16, ofs) for ofs in (31, 32, 33))
    assert above - zero == pytest.approx(3.1e-3, rel=1e-3)
    assert zero - below == pytest.approx(3.1e-3, rel=1e-3)


def test_bias_step_raises_sensitivity_above_16(readings):
    def sens(bias):
        return 1e3 * (readings.read(10.0, bias, 32) - readings.read(-10.0, bias, 32)) / 20.0

    assert sens(17) / sens(16) - 1 == pytest.approx(0.01, rel=0.02)
    assert sens(15) / sens(16) - 1 == pytest.approx(-0.01, rel=0.02)


def test_figures_against_the_equations(tmp_path):
    parameters = dict(TYPICAL, cubic_per_v2=0.05, offset_v=1.0e-3)
    figures = runner.figures(parameters, str(tmp_path))

    fields = np.linspace(-20.0, 20.0, 21)
    u = 51.0 * (0.97 * 117.0 * 1.7e-3 * fields * 1e-3 + 1.0e-3)
    static = u + 0.05 * u ** 3
    sens = 1e3 * (static[15] - static[5]) / 20.0
    b = 1 / 0.7 ** 2 - 2
    bw_khz = 300.0 * math.sqrt((-b + math.sqrt(b * b + 4 * (10 ** 0.3 - 1))) / 2)
    ripple_pp = (2 * math.pi * 3.0e5) ** 2 * 2.0e-3 * runner.PERIOD ** 2 / 16

    assert figures["sens_mv_per_mt"] == pytest.approx(sens, rel=1e-3)
    assert figures["nonlinearity_pct"] == pytest.approx(runner.measure.nonlinearity_pct(fields, static), rel=1e-3)
    assert figures["ripple_mt_pp"] == pytest.approx(ripple_pp * 1e3 / 10.0, rel=0.1)
    assert 2.0 < figures["settle_us"] < 6.0
    assert figures["bw_khz"] == pytest.approx(bw_khz, rel=2e-3)


# -----------------------------------------------------------------------------
# Planted inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [{"ofs": "10x000"}, {"bias": "1000z"}, {"clock": "unknown"}])
def test_unknown_input_stops_the_model(readings, arguments):
    result = runner.execute(readings.model.image, plusargs(**arguments))
    assert result.returncode != 0
    assert "unknown bit" in result.stdout
    assert numbers_printed(result.stdout) == []
    with pytest.raises(runner.ModelError):
        runner.parse(result)


@pytest.mark.parametrize("name, value", [("q", 2.5), ("q", 0.1), ("switch_loss", -0.01),
                                         ("time_step_s", 20e-9), ("offset_v", 0.02)])
def test_parameter_out_of_range_stops_the_model(tmp_path, name, value):
    parameters = dict(TYPICAL, **{name: value})
    with pytest.raises(runner.ModelError):
        runner.check(parameters)
    result = runner.execute(runner.compile_model(parameters, str(tmp_path)), plusargs())
    assert result.returncode != 0
    assert name in result.stdout
    assert numbers_printed(result.stdout) == []


def test_ranges_agree_with_the_model():
    with open(runner.SOURCES[0]) as handle:
        text = handle.read()
    ranges = re.findall(r"in_range\((\w+),\s*(\S+),\s*([^,]+),\s*\"(\w+)\"\);", text)
    assert sorted(name for name, _, _, _ in ranges) == sorted(set(runner.PARAMETERS) - {"vref"})
    for name, low, high, label in ranges:
        assert name == label
        assert runner.PARAMETERS[name][1] == float(low)
        # the model's coarsest step is the 1/(20 max(f0, 4 MHz)) rule itself
        if name != "time_step_s":
            assert runner.PARAMETERS[name][2] == float(high)


@pytest.mark.parametrize("stdout, returncode", [
    ("", 0),
    ("end\n", 0),
    ("1e-9 1.65\n2e-9 1.65\n", 0),
    ("1e-9 1.65\n2e-9 1.65\nend\n", 1),
    ("1e-9 1.65\n2e-9 nan\nend\n", 0),
    ("1e-9 1.65\n2e-9 1.65 0\nend\n", 0),
    ("1e-9 1.65\nwarning\n2e-9 1.65\nend\n", 0),
    ("2e-9 1.65\n1e-9 1.65\nend\n", 0),
])
def test_garbled_run_fails(stdout, returncode):
    result = subprocess.CompletedProcess([], returncode, stdout, "")
    with pytest.raises(runner.ModelError):
        runner.parse(result)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.ModelError):
        runner.compile_model(TYPICAL, str(tmp_path))


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"q": math.nan}, {"q": math.inf}, {"q": "0.7"}, {"q": True}, {"q": None},
    {"f0_hz": 5.0e4}, {"ripple_v": -1e-3}, {"gain": 51.0},
])
def test_check_rejects(change):
    with pytest.raises(runner.ModelError):
        runner.check(dict(TYPICAL, **change))


def test_check_rejects_a_missing_name():
    parameters = dict(TYPICAL)
    del parameters["preamp_gain"]
    with pytest.raises(runner.ModelError):
        runner.check(parameters)


def test_parameter_file_round_trip(tmp_path):
    path = str(tmp_path / "parameters.txt")
    runner.write_parameters(path, TYPICAL)
    assert runner.read_parameters(path) == TYPICAL


def test_parameter_file_missing(tmp_path):
    with pytest.raises(runner.ModelError):
        runner.read_parameters(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("q = 0.7", "q = 0,7"),
    lambda text: text.replace("q = 0.7", "q 0.7"),
    lambda text: text.replace("q = 0.7", "q = 0.7 0.8"),
    lambda text: text + "q = 0.8\n",
    lambda text: text.replace("q = 0.7\n", ""),
    lambda text: text.replace("q = 0.7", "q = nan"),
    lambda text: "",
])
def test_parameter_file_garbled(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    text = "".join(f"{name} = {value!r}\n" for name, value in TYPICAL.items())
    path.write_text(edit(text))
    with pytest.raises(runner.ModelError):
        runner.read_parameters(str(path))


# -----------------------------------------------------------------------------
# Trim on model readings
# -----------------------------------------------------------------------------

def test_trim_on_model_readings(tmp_path):
    # 0.6 mV at S2 is 30.6 mV at OUT, about ten codes
    parameters = dict(TYPICAL, offset_v=0.6e-3, cubic_per_v2=0.02)
    model = runner.ModelReadings(parameters, str(tmp_path))
    result = procedure.trim(model.read, 1.65, 3.3)
    zero, sens = procedure.verify(model.read, result.bias, result.ofs, 3.3)
    assert result.ofs < 32
    assert result.offset_untrimmed_mv == pytest.approx(30.6, abs=0.1)
    assert abs(zero - 1.65) <= 0.5 * 3.1e-3
    assert sens == pytest.approx(10.0, rel=0.01)


def test_bad_code_fails(readings):
    with pytest.raises(runner.ModelError):
        readings.read(0.0, 32, 32)
    with pytest.raises(runner.ModelError):
        readings.read(0.0, 16, 64.0)


# -----------------------------------------------------------------------------
# Model bench: parameters from the block decks
# -----------------------------------------------------------------------------

FIELDS_T = np.array(bench.HELD_FIELDS_MT) * 1e-3


def held(slope, offset, plate, cubic=0.0):
    hall = slope * FIELDS_T + cubic * FIELDS_T ** 3 + offset
    return {"x": FIELDS_T.copy(), "hall": hall, "plate": np.full(len(FIELDS_T), plate)}


CODES = {"plate_code0_a": 1.45e-3, "plate_code31_a": 2.0e-3}


def test_plate_parameters_known_answer():
    plate = bench.plate_parameters(held(0.20, 1e-6, 1.7e-3), held(0.21, 3e-6, 1.8e-3), CODES)
    assert plate["held_slope_v_per_t"] == pytest.approx(0.205, rel=1e-9)
    assert plate["plate_current_a"] == pytest.approx(1.75e-3, rel=1e-9)
    assert plate["hall_gain_v_per_at"] == pytest.approx(0.205 / 1.75e-3, rel=1e-9)
    assert plate["bias_step"] == pytest.approx(0.55e-3 / (31 * 1.75e-3), rel=1e-9)
    assert plate["s2_offset_v"] == pytest.approx(2e-6, rel=1e-9)


@pytest.mark.parametrize("phase_a, phase_b, codes", [
    (held(-0.20, 0.0, 1.7e-3), held(-0.20, 0.0, 1.7e-3), CODES),
    (held(0.20, 0.0, -1.7e-3), held(0.20, 0.0, -1.7e-3), CODES),
    (held(0.20, 0.0, 1.7e-3), held(0.20, 0.0, 1.7e-3),
     {"plate_code0_a": 2.0e-3, "plate_code31_a": 1.45e-3}),
])
def test_plate_parameters_refuse_a_wrong_sign(phase_a, phase_b, codes):
    with pytest.raises(bench.BenchError):
        bench.plate_parameters(phase_a, phase_b, codes)


@pytest.mark.parametrize("edit", [
    lambda table: {name: values[:-1] for name, values in table.items()},
    lambda table: {name: values[::-1] if name == "x" else values for name, values in table.items()},
    lambda table: dict(table, x=table["x"] * 1e3),
])
def test_plate_parameters_refuse_another_sweep(edit):
    with pytest.raises(bench.BenchError):
        bench.plate_parameters(held(0.2, 0.0, 1.7e-3), edit(held(0.2, 0.0, 1.7e-3)), CODES)


def chopped_table(hall, ripple=1e-3, stop=1.5e-6):
    """A chopped run settling onto hall from 10% away, with a square ripple."""
    t = np.arange(0.0, stop + 0.5e-9, 1e-9)
    square = ripple * np.where((t % runner.PERIOD) < runner.PERIOD / 2, 1.0, -1.0)
    settling = 0.1 * hall * np.exp(-t / 50e-9)
    return {"x": t, "s2": 1.65 + hall + settling + square, "vref": np.full(t.size, 1.65)}


def test_switch_loss_known_answer():
    chopped = bench.chopped_parameters(chopped_table(-2.0e-3), chopped_table(1.9e-3), 0.2)
    assert chopped["chopped_slope_v_per_t"] == pytest.approx(0.195, rel=1e-3)
    assert chopped["switch_loss"] == pytest.approx(0.025, rel=0.02)


def test_switch_loss_refuses_a_reversed_field():
    with pytest.raises(bench.BenchError):
        bench.chopped_parameters(chopped_table(1.9e-3), chopped_table(-2.0e-3), 0.2)
    with pytest.raises(bench.BenchError):
        bench.chopped_parameters(chopped_table(-2.0e-3), chopped_table(1.9e-3), -0.2)


def test_switch_loss_refuses_a_short_record():
    with pytest.raises(runner.measure.MeasureError):
        bench.chopped_parameters(chopped_table(-2.0e-3), chopped_table(1.9e-3, stop=1.25e-6), 0.2)


def chain_table(linear, cubic, span=5e-3):
    x = np.linspace(-span, span, 11)
    return {"x": x, "out": 1.65 + linear * x + cubic * x ** 3, "vref": np.full(x.size, 1.65)}


@pytest.mark.parametrize("plate_cubic, chain_cubic", [(5.0, 2000.0), (-5.0, 2000.0), (5.0, -2000.0)])
def test_cubic_composed_from_plate_and_chain(plate_cubic, chain_cubic):
    phase = held(0.2, 0.0, 1.7e-3, plate_cubic)
    plate = bench.plate_parameters(phase, phase, CODES)
    field, out = bench.composed_transfer(plate, chain_table(51.0, chain_cubic))
    expected = chain_cubic / 51.0 ** 3 + plate_cubic / (51.0 ** 2 * 0.2 ** 3)
    assert bench.cubic_parameters(field, out)["cubic_per_v2"] == pytest.approx(expected, rel=0.02)


def test_cubic_refuses_a_chain_sweep_short_of_the_plate():
    plate = bench.plate_parameters(held(0.2, 0.0, 1.7e-3), held(0.2, 0.0, 1.7e-3), CODES)
    with pytest.raises(bench.BenchError):
        bench.composed_transfer(plate, chain_table(51.0, 0.0, span=2e-3))


def test_cubic_refuses_a_falling_transfer():
    field = np.array(bench.HELD_FIELDS_MT)
    with pytest.raises(bench.BenchError):
        bench.cubic_parameters(field, -0.01 * field)


def func_table(stop=16e-6):
    t = np.arange(0.0, stop + 0.5e-9, 1e-9)
    out = 1.55 + 0.5e-3 * np.where((t % runner.PERIOD) < runner.PERIOD / 2, 1.0, -1.0)
    return {"x": t, "out": out}


def test_channel_ripple_known_answer():
    assert bench.channel_ripple_mt(func_table()) == pytest.approx(0.1, rel=1e-9)


def test_channel_ripple_refuses_a_short_record():
    with pytest.raises(bench.BenchError):
        bench.channel_ripple_mt(func_table(stop=7e-6))


@pytest.mark.parametrize("output", ["gain = 51\n", "gain = 51\noffset = nan\n", "gain = 51\noffset = 1,5\n"])
def test_printed_refuses_a_missing_or_garbled_number(output):
    with pytest.raises(bench.BenchError):
        bench.printed(output, ["gain", "offset"], "deck")


# -----------------------------------------------------------------------------
# Model bench: block decks
# -----------------------------------------------------------------------------

def test_parameter_decks_hold_no_channel(tmp_path):
    for deck in ("plate.sp", "section.sp"):
        assert "riesh.spice" not in bench.compose(deck, "header.spice", "cells.spice")
    with pytest.raises(bench.BenchError):
        bench.compose("func.sp", "header.spice", "cells.spice")
    assert "circuits/riesh.spice" in bench.compose("func.sp", "header.spice", "cells.spice", channel=True)


def instances(path):
    """Subcircuit instances of a deck as name: nodes, continuation lines
    joined and the ground written 0."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and not line.startswith("*"):
            found[fields[0]] = ["0" if node == "vss" else node for node in fields[1:]]
    return found


def test_plate_deck_wires_the_blocks_as_riesh():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    channel = instances(os.path.join(root, "circuits", "riesh.spice"))
    plate = instances(os.path.join(root, "benches", "plate.sp"))
    blocks = ["Xbias", "Xdac", "Xdrive", "Xstages", "Xota", "Xcomp", "Xpre", "Xgain"]
    for name in blocks:
        assert plate[name] == channel[name], name
