# -----------------------------------------------------------------------------
# test_trim.py : trim procedure against a channel with known errors
# -----------------------------------------------------------------------------

import math
import os

import pytest

from trim import bench, procedure
from trim import drift as drift_bench

VREF = 1.65
SUPPLY = 3.3


def channel(sens16, offset_mv, readings=None, step_mv=procedure.OFS_STEP_MV,
            gains=None, offset_follows_bias=False):
    """Output of an ideal channel: sensitivity scales with the bias code,
    the offset code moves the output by step_mv a step. gains gives the
    sensitivity at chosen bias codes, and the offset can scale with the bias
    code as the plate's would."""

    def read(field_mt, bias, ofs):
        if readings is not None:
            readings.append((field_mt, bias, ofs))
        scale = procedure.bias_scale(bias) / procedure.bias_scale(16)
        sens = (gains or {}).get(bias, sens16 * scale)
        offset = offset_mv * scale if offset_follows_bias else offset_mv
        return VREF + 1e-3 * (offset + sens * field_mt + step_mv * (ofs - 32))

    return read


def channel_with_errors(offset_steps, errors):
    """Ideal channel whose offset codes in `errors` read that many steps off,
    as a differential nonlinearity at a carry would."""
    step = procedure.OFS_STEP_MV

    def read(field_mt, bias, ofs):
        error = errors.get(ofs, 0.0) * step
        return VREF + 1e-3 * (offset_steps * step + 10.0 * field_mt + step * (ofs - 32) + error)

    return read


def refusal(read):
    with pytest.raises(procedure.TrimRefused) as caught:
        procedure.trim(read, VREF, SUPPLY)
    return caught.value


def checks_of(read):
    """The checks that refuse a part, empty when it trims."""
    try:
        procedure.trim(read, VREF, SUPPLY)
    except procedure.TrimRefused as refused:
        return refused.checks
    return set()


def test_known_codes():
    # 9 mV/mT needs 0.84 + 0.01 bias = 1.111 -> bias 27; 15.5 mV of offset
    # is 5 codes down
    result = procedure.trim(channel(9.0, 15.5), VREF, SUPPLY)
    assert result.bias == 27
    assert result.ofs == 27
    assert result.sens_untrimmed_mv_per_mt == pytest.approx(9.0)
    assert result.offset_untrimmed_mv == pytest.approx(15.5)
    assert result.sens_mv_per_mt == pytest.approx(9.99)
    assert result.offset_mv == pytest.approx(0.0, abs=1e-9)


def test_negative_offset_moves_code_up():
    result = procedure.trim(channel(10.0, -15.5), VREF, SUPPLY)
    assert result.ofs == 37
    assert result.bias == 16


def test_trimmed_channel_meets_target():
    read = channel(10.8, 40.0)
    result = procedure.trim(read, VREF, SUPPLY)
    zero, sens = procedure.verify(read, result.bias, result.ofs, SUPPLY)
    assert sens == pytest.approx(10.0, abs=0.06)
    assert abs(zero - VREF) <= 0.5 * procedure.OFS_STEP_MV * 1e-3 + 1e-9


@pytest.mark.parametrize("steps, code", [(3.4, 29), (3.6, 28), (-3.4, 35), (-3.6, 36)])
def test_offset_rounds_to_nearest_in_both_directions(steps, code):
    result = procedure.trim(channel(10.0, steps * procedure.OFS_STEP_MV), VREF, SUPPLY)
    assert result.ofs == code


@pytest.mark.parametrize("sens, code", [(10.0 * 1.0 / 1.004, 16), (10.0 * 1.0 / 1.006, 17),
                                         (10.0 * 1.0 / 0.996, 16), (10.0 * 1.0 / 0.994, 15)])
def test_bias_rounds_to_nearest_in_both_directions(sens, code):
    assert procedure.trim(channel(sens, 0.0), VREF, SUPPLY).bias == code


# -----------------------------------------------------------------------------
# Parts the trim refuses
# -----------------------------------------------------------------------------

def test_part_beyond_both_codes_is_refused():
    # 14 mV/mT asks for bias -13 and -400 mV for ofs 161, so the clamped
    # codes 0 and 63 leave 11.76 mV/mT and -303.9 mV (-25.8 mT)
    refused = refusal(channel(14.0, -400.0))
    assert refused.checks == {"offset code", "bias code", "final offset", "final gain"}
    assert (refused.trim.bias, refused.trim.ofs) == (0, 63)
    assert refused.trim.sens_mv_per_mt == pytest.approx(11.76)
    assert refused.trim.offset_mv == pytest.approx(-303.9)


def test_clipped_gain_reading_is_refused():
    # a good part whose +20 mT reading clips at 3.25 V reads 80 mV/mT
    good = channel(10.0, 5.0)

    def read(field_mt, bias, ofs):
        return 3.25 if field_mt > 0 else good(field_mt, bias, ofs)

    refused = refusal(read)
    assert refused.checks == {"gain reading", "bias code", "final gain"}
    assert refused.trim.sens_untrimmed_mv_per_mt == pytest.approx(80.06)
    assert (refused.trim.bias, refused.trim.ofs) == (0, 30)
    assert refused.trim.sens_mv_per_mt == pytest.approx(80.06)


def test_offset_beyond_the_dac_is_refused():
    # 150 mV asks for ofs -16, and code 0 leaves 50.8 mV (5.08 mT)
    refused = refusal(channel(10.0, 150.0))
    assert refused.checks == {"offset code", "final offset"}
    assert (refused.trim.bias, refused.trim.ofs) == (16, 0)
    assert refused.trim.offset_mv == pytest.approx(50.8)
    assert refused.trim.sens_mv_per_mt == pytest.approx(10.0)


# first offset code -0.4 and 63.4 round into range, -0.6 and 63.6 out
@pytest.mark.parametrize("steps, refused", [(32.4, False), (32.6, True),
                                             (-31.4, False), (-31.6, True)])
def test_first_offset_code_limit(steps, refused):
    checks = checks_of(channel(10.0, steps * procedure.OFS_STEP_MV))
    assert ("offset code" in checks) == refused
    assert bool(checks) == refused


# The offset follows the bias code, and 9 mV/mT moves it to code 27 (1.11
# times), so only the second offset code reads -0.4, -0.6, 63.4 or 63.6.
@pytest.mark.parametrize("code, refused", [(-0.4, False), (-0.6, True), (63.4, False), (63.6, True)])
def test_second_offset_code_limit(code, refused):
    scale = procedure.bias_scale(27) / procedure.bias_scale(16)
    offset = (procedure.OFS_ZERO - code) * procedure.OFS_STEP_MV / scale
    checks = checks_of(channel(9.0, offset, offset_follows_bias=True))
    assert ("offset code" in checks) == refused
    assert bool(checks) == refused


# bias codes -0.4 and 31.4 round into range, -0.6 and 31.6 out; the clamped
# code still leaves the gain within 3%
@pytest.mark.parametrize("wanted, refused", [(0.836, False), (0.834, True),
                                              (1.154, False), (1.156, True)])
def test_bias_code_limit(wanted, refused):
    checks = checks_of(channel(10.0 / wanted, 0.0))
    assert checks == ({"bias code"} if refused else set())


@pytest.mark.parametrize("sens, refused", [(4.99, True), (5.01, False), (19.99, False), (20.01, True)])
def test_gain_reading_limit(sens, refused):
    # such parts are refused by the bias code as well
    checks = refusal(channel(sens, 0.0)).checks
    assert ("gain reading" in checks) == refused


# the gain at the final bias code 20, where the DAC reads off
@pytest.mark.parametrize("gain, refused", [(9.69, True), (9.71, False), (10.29, False), (10.31, True)])
def test_final_gain_limit(gain, refused):
    read = channel(10.0 / 1.04, 0.0, gains={20: gain})
    checks = checks_of(read)
    assert checks == ({"final gain"} if refused else set())


def test_final_gain_is_read_at_the_final_codes():
    readings = []
    result = procedure.trim(channel(9.0, 15.5, readings), VREF, SUPPLY)
    assert readings[-1] == (20.0, 27, 27)
    assert len(readings) == len(set(readings)) + 1
    assert result.sens_mv_per_mt == pytest.approx(9.99)


# A 5.2 mV step: 7.69 mV of offset moves two codes on the nominal step to
# -2.71 mV, and offset-again moves one back to 2.49 mV, the nearest code to
# zero. At 10 mV/mT, 2.49 mV is within 0.25 mT and 2.51 mV beyond it.
@pytest.mark.parametrize("offset, refused", [(7.69, False), (7.71, True),
                                              (-7.69, False), (-7.71, True)])
def test_final_offset_limit(offset, refused):
    read = channel(10.0, offset, step_mv=5.2)
    checks = checks_of(read)
    assert checks == ({"final offset"} if refused else set())
    if not refused:
        result = procedure.trim(read, VREF, SUPPLY)
        assert result.offset_mv == pytest.approx(math.copysign(2.49, offset))


# The limit is 2.5 mV whatever the final gain, as offset_27c refers the
# offset at 10 mV/mT: 2.49 mV passes at 9.75 mV/mT (0.255 mT at that gain)
# and 2.51 mV fails at 10.25 mV/mT (0.245 mT at that gain). The gain at
# bias 16 asks for bias 20, where the final gain is read.
@pytest.mark.parametrize("offset, gain, refused", [(7.69, 9.75, False), (7.71, 10.25, True)])
def test_final_offset_limit_is_taken_at_10_mv_per_mt(offset, gain, refused):
    read = channel(10.0 / 1.04, offset, step_mv=5.2, gains={20: gain})
    assert checks_of(read) == ({"final offset"} if refused else set())


@pytest.mark.parametrize("offset", [37.7, -37.7])
def test_offset_again_corrects_on_the_measured_step(offset):
    # 12 codes measure the 3.6 mV step, and offset-again then lands on the
    # code that leaves 1.7 mV
    result = procedure.trim(channel(10.0, offset, step_mv=3.6), VREF, SUPPLY)
    assert result.ofs_step_mv == pytest.approx(3.6)
    assert result.offset_mv == pytest.approx(math.copysign(1.7, offset))


# A high R part: its 3.6 mV step and 8.9 mV of offset need three codes, too
# few to measure the step, so the trim corrects on the nominal 3.1 mV. Code
# 29 reads -1.9 mV and code 30 leaves 1.7 mV (0.17 mT at 10 mV/mT), the
# nearest to zero of any code and within the 0.25 mT of offset_27c, as
# sample 15 of make drift on the slow process reads -1.73 mV.
@pytest.mark.parametrize("offset, code", [(8.9, 30), (-8.9, 34)])
def test_a_part_whose_best_code_meets_the_offset_row_is_accepted(offset, code):
    result = procedure.trim(channel(10.0, offset, step_mv=3.6), VREF, SUPPLY)
    assert result.ofs_step_mv == procedure.OFS_STEP_MV
    assert result.ofs == code
    assert result.offset_mv == pytest.approx(math.copysign(1.7, offset))


# 37 mV of offset trims to within 0.4 mV on a 1.6 or a 6.1 mV step
@pytest.mark.parametrize("step, refused", [(1.5, True), (1.6, False), (6.1, False), (6.3, True)])
def test_offset_step_limit(step, refused):
    checks = checks_of(channel(10.0, 37.0, step_mv=step))
    assert ("offset step" in checks) == refused
    assert bool(checks) == refused


# -----------------------------------------------------------------------------
# Readings taken
# -----------------------------------------------------------------------------

def test_reading_order():
    readings = []
    procedure.trim(channel(10.0, 0.0, readings), VREF, SUPPLY)
    assert [field for field, _, _ in readings] == [0.0, 20.0, 0.0, 0.0]
    assert readings[0][1:] == (16, 32)


def test_gain_reading_shares_the_offset_code():
    readings = []
    procedure.trim(channel(10.0, 40.0, readings), VREF, SUPPLY)
    assert [field for field, _, _ in readings] == [0.0, 0.0, 20.0, 0.0, 0.0]
    assert readings[1][1:] == readings[2][1:] == (16, 19)


# The ideal code is 27 (or 37). It reads 0.9 steps (2.79 mV) off, so
# offset-again moves one code on, where the verification finds 1.05 steps
# (go back to 2.79 mV, 0.279 mT, refused) or 0.7 steps (stay, since the
# neighbour's 0.9 is worse, 2.17 mV, 0.217 mT, accepted).
@pytest.mark.parametrize("offset_steps, errors, code, refused", [
    (5, {27: 0.9, 26: -0.05}, 27, True),
    (5, {27: 0.9, 26: 0.3}, 26, False),
    (-5, {37: -0.9, 38: 0.05}, 37, True),
    (-5, {37: -0.9, 38: -0.3}, 38, False),
])
def test_verification_keeps_the_better_neighbour(offset_steps, errors, code, refused):
    read = channel_with_errors(offset_steps, errors)
    if refused:
        caught = refusal(read)
        assert caught.checks == {"final offset"}
        result = caught.trim
    else:
        result = procedure.trim(read, VREF, SUPPLY)
    assert result.ofs == code
    assert abs(result.offset_mv) == pytest.approx((0.9 if refused else 0.7) * procedure.OFS_STEP_MV)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.65", True, -0.1, 3.4])
def test_garbled_reading_fails(bad):
    def read(field_mt, bias, ofs):
        return bad if field_mt > 0 else VREF

    with pytest.raises(procedure.TrimError) as caught:
        procedure.trim(read, VREF, SUPPLY)
    assert not isinstance(caught.value, procedure.TrimRefused)


def test_inverted_sensitivity_fails():
    refused = refusal(channel(-10.0, 0.0))
    assert "gain reading" in refused.checks
    assert refused.trim.bias == procedure.BIAS_DEFAULT


# -----------------------------------------------------------------------------
# Reading a trim run's output
# -----------------------------------------------------------------------------

RUN_OUTPUT = """reading = 1.65104
direct = 1.65121
supply = 3.3
temperature = 27
"""


def test_reading_and_direct_average_are_read_apart():
    assert bench.parse(RUN_OUTPUT, 3.3, 27.0) == (1.65104, 1.65121)
    swapped = RUN_OUTPUT.replace("1.65104", "X").replace("1.65121", "1.65104").replace("X", "1.65121")
    assert bench.parse(swapped, 3.3, 27.0) == (1.65121, 1.65104)


@pytest.mark.parametrize("text", [
    RUN_OUTPUT.replace("direct = 1.65121\n", ""),
    RUN_OUTPUT.replace("reading = 1.65104", "reading = 1.6x5"),
    RUN_OUTPUT + "reading = 1.7\n",
    "",
])
def test_a_missing_or_garbled_line_fails(text):
    with pytest.raises(procedure.TrimError):
        bench.parse(text, 3.3, 27.0)


def test_a_run_at_other_conditions_fails():
    with pytest.raises(procedure.TrimError):
        bench.parse(RUN_OUTPUT, 3.0, 27.0)
    with pytest.raises(procedure.TrimError):
        bench.parse(RUN_OUTPUT, 3.3, 125.0)


# -----------------------------------------------------------------------------
# The bench on a refused part
# -----------------------------------------------------------------------------

class ChannelReadings(bench.SpiceReadings):
    """The bench's cached readings, served by an ideal channel in place of
    ngspice; the corner's VREF shifts the output."""

    def __init__(self, read, garbled=False):
        super().__init__("", "", "", "")
        self.part = read
        self.garbled = garbled

    def _simulate(self, vdd, vref, temp, field_mt, bias, ofs, ibias_scale, duty, stop):
        if self.garbled and field_mt > 0:
            return math.nan, math.nan
        value = self.part(field_mt, bias, ofs) - VREF + vref
        return value, value


FAST = (3.6, 1.8, -40.0, "fast")
TYPICAL = (3.3, 1.65, 27.0, "tt")


def test_bench_measures_a_refused_part_at_its_clamped_codes():
    figures, refused = bench.measure(ChannelReadings(channel(10.0, 150.0)), *FAST)
    assert figures["accepted"] == 0
    assert refused.checks == {"offset code", "final offset"}
    assert (figures["bias_code"], figures["ofs_code"]) == (16, 0)
    assert figures["offset_27c_mt"] == pytest.approx(5.08)
    assert figures["offset_mt"] == pytest.approx(5.08)
    assert figures["sens_mv_per_mt"] == pytest.approx(10.0)
    assert figures["offset_duty_mt"] == pytest.approx([5.08, 5.08])


def test_bench_accepts_a_good_part():
    figures, refused = bench.measure(ChannelReadings(channel(9.0, 15.5)), *FAST)
    assert refused is None
    assert figures["accepted"] == 1
    assert (figures["bias_code"], figures["ofs_code"]) == (27, 27)
    assert figures["sens_mv_per_mt"] == pytest.approx(9.99)


# The final gain reading at 27 C is the corner's own reading at tt, and one
# run more than the bench took before at the other corners.
@pytest.mark.parametrize("corner, runs", [(TYPICAL, 12), (FAST, 15)])
def test_bench_runs(corner, runs):
    readings = ChannelReadings(channel(9.0, 15.5))
    figures, _ = bench.measure(readings, *corner)
    assert figures["readings"] == runs


def test_bench_stops_on_a_garbled_reading():
    with pytest.raises(procedure.TrimError) as caught:
        bench.measure(ChannelReadings(channel(10.0, 150.0), garbled=True), *FAST)
    assert not isinstance(caught.value, procedure.TrimRefused)


# -----------------------------------------------------------------------------
# The drift bench
# -----------------------------------------------------------------------------

class DriftingReadings(ChannelReadings):
    """An ideal channel whose offset away from 27 C is `drift` times its
    27 C value, as a rectified offset that follows temperature would be."""

    def __init__(self, read, drift, garbled=False):
        super().__init__(read, garbled)
        self.drift = drift

    def _simulate(self, vdd, vref, temp, field_mt, bias, ofs, ibias_scale, duty, stop):
        value, _ = super()._simulate(vdd, vref, temp, field_mt, bias, ofs, ibias_scale, duty, stop)
        if temp != bench.TRIM_TEMP:
            value += 1e-3 * (self.drift - 1) * 15.5
        return value, value


# 15.5 mV trims to exactly five codes at 27 C, so the corner keeps the drift
# alone: 20% of 15.5 mV at 9.99 mV/mT is 0.31 mT, of the drift's own sign.
@pytest.mark.parametrize("drift, offset", [(1.2, 0.3103), (0.8, -0.3103), (1.0, 0.0)])
def test_drift_bench_reads_the_residual_at_the_corner(drift, offset):
    figures, refused = drift_bench.measure(DriftingReadings(channel(9.0, 15.5), drift), *FAST[:3])
    assert refused is None
    assert (figures["bias_code"], figures["ofs_code"]) == (27, 27)
    assert figures["offset_27c_mt"] == pytest.approx(0.0, abs=1e-9)
    assert figures["offset_untrimmed_27c_mt"] == pytest.approx(15.5 / 9.0)
    assert figures["offset_mt"] == pytest.approx(offset, abs=1e-4)
    assert figures["sens_mv_per_mt"] == pytest.approx(9.99)


def test_drift_bench_measures_a_refused_part_at_its_clamped_codes():
    figures, refused = drift_bench.measure(DriftingReadings(channel(10.0, 150.0), 1.0), *FAST[:3])
    assert figures["accepted"] == 0
    assert refused.checks == {"offset code", "final offset"}
    assert figures["offset_mt"] == pytest.approx(5.08)


def test_drift_bench_stops_on_a_garbled_reading():
    with pytest.raises(procedure.TrimError) as caught:
        drift_bench.measure(DriftingReadings(channel(10.0, 15.5), 1.2, garbled=True), *FAST[:3])
    assert not isinstance(caught.value, procedure.TrimRefused)


# -----------------------------------------------------------------------------
# Readings kept for other runs
# -----------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = "* {name}\n.lib $PDK_ROOT/models/sky130.lib.spice {process}\n.temp {temp}\n"


class CountedReadings(bench.SpiceReadings):
    """Readings whose runs are counted, each run returning a new value."""

    runs = 0

    def __init__(self, tmp_path, name, process="ss", temp=125, options=""):
        folder = tmp_path / name
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text(HEADER.format(name=name, process=process, temp=temp))
        netlist = tmp_path / "cells.spice"
        if not netlist.exists():
            netlist.write_text("* cells\n")
        super().__init__(ROOT, str(header), str(netlist), str(folder), options,
                         shared=str(tmp_path / "readings"))

    def _simulate(self, *key):
        CountedReadings.runs += 1
        return 1.0 + CountedReadings.runs, 2.0 + CountedReadings.runs


@pytest.fixture
def counted():
    CountedReadings.runs = 0
    return CountedReadings


def test_a_corner_of_the_same_process_takes_the_kept_reading(tmp_path, counted):
    slow = counted(tmp_path, "slow_sample_1", temp=125)
    cold = counted(tmp_path, "slow_cold_sample_1", temp=-40)
    first = slow.read(3.3, 1.65, 27.0, 0.0, 16, 32)
    assert cold.read(3.3, 1.65, 27.0, 0.0, 16, 32) == first == 2.0
    assert counted.runs == 1
    assert "slow_sample_1" in (tmp_path / "slow_cold_sample_1" / "reading_01.log").read_text()
    # other conditions run again
    assert cold.read(3.0, 1.5, -40.0, 0.0, 16, 32) == 3.0
    assert counted.runs == 2


@pytest.mark.parametrize("other", [{"process": "tt"}, {"options": " reltol=1e-4"}])
def test_another_process_or_tolerance_runs_its_own(tmp_path, counted, other):
    counted(tmp_path, "slow_sample_1").read(3.3, 1.65, 27.0, 0.0, 16, 32)
    assert counted(tmp_path, "other_sample_1", **other).read(3.3, 1.65, 27.0, 0.0, 16, 32) == 3.0
    assert counted.runs == 2


def test_a_garbled_kept_reading_fails(tmp_path, counted):
    slow = counted(tmp_path, "slow_sample_1")
    slow.read(3.3, 1.65, 27.0, 0.0, 16, 32)
    for kept in (tmp_path / "readings").glob("*.json"):
        kept.write_text('{"origin": "x", "values": [1.0]}')
    with pytest.raises(procedure.TrimError):
        counted(tmp_path, "slow_cold_sample_1").read(3.3, 1.65, 27.0, 0.0, 16, 32)
