# -----------------------------------------------------------------------------
# test_trim.py : trim procedure against a channel with known errors
# -----------------------------------------------------------------------------

import math

import pytest

from trim import procedure

VREF = 1.65
SUPPLY = 3.3


def channel(sens16, offset_mv, readings=None, step_mv=procedure.OFS_STEP_MV):
    """Output of an ideal channel: sensitivity scales with the bias code,
    the offset code moves the output by step_mv a step."""

    def read(field_mt, bias, ofs):
        if readings is not None:
            readings.append((field_mt, bias, ofs))
        sens = sens16 * procedure.bias_scale(bias) / procedure.bias_scale(16)
        return VREF + 1e-3 * (offset_mv + sens * field_mt + step_mv * (ofs - 32))

    return read


def test_known_codes():
    # 12 mV/mT needs 0.84 + 0.01 bias = 10/12, bias -1 -> clamped 0;
    # 9 mV/mT needs 1.111 -> bias 27; 15.5 mV of offset is 5 codes down
    result = procedure.trim(channel(9.0, 15.5), VREF, SUPPLY)
    assert result.bias == 27
    assert result.ofs == 27
    assert result.sens_untrimmed_mv_per_mt == pytest.approx(9.0)
    assert result.offset_untrimmed_mv == pytest.approx(15.5)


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


def test_codes_clamp_at_the_ends():
    result = procedure.trim(channel(14.0, -400.0), VREF, SUPPLY)
    assert result.bias == 0
    assert result.ofs == 63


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


def channel_with_errors(offset_steps, errors):
    """Ideal channel whose offset codes in `errors` read that many steps off,
    as a differential nonlinearity at a carry would."""
    step = procedure.OFS_STEP_MV

    def read(field_mt, bias, ofs):
        error = errors.get(ofs, 0.0) * step
        return VREF + 1e-3 * (offset_steps * step + 10.0 * field_mt + step * (ofs - 32) + error)

    return read


# The ideal code is 27 (or 37). It reads 0.8 steps off, so offset-again moves
# one code on, where the verification finds 1.1 steps (go back) or 0.6 steps
# (stay, since the neighbour's 0.8 is worse).
@pytest.mark.parametrize("offset_steps, errors, code", [
    (5, {27: 0.8, 26: -0.1}, 27),
    (5, {27: 0.8, 26: 0.4}, 26),
    (-5, {37: -0.8, 38: 0.1}, 37),
    (-5, {37: -0.8, 38: -0.4}, 38),
])
def test_verification_keeps_the_better_neighbour(offset_steps, errors, code):
    assert procedure.trim(channel_with_errors(offset_steps, errors), VREF, SUPPLY).ofs == code


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.65", True, -0.1, 3.4])
def test_garbled_reading_fails(bad):
    def read(field_mt, bias, ofs):
        return bad if field_mt > 0 else VREF

    with pytest.raises(procedure.TrimError):
        procedure.trim(read, VREF, SUPPLY)


def test_inverted_sensitivity_fails():
    with pytest.raises(procedure.TrimError):
        procedure.trim(channel(-10.0, 0.0), VREF, SUPPLY)


# -----------------------------------------------------------------------------
# Reading a trim run's output
# -----------------------------------------------------------------------------

RUN_OUTPUT = """reading = 1.65104
direct = 1.65121
supply = 3.3
temperature = 27
"""


def test_reading_and_direct_average_are_read_apart():
    from trim import bench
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
    from trim import bench
    with pytest.raises(procedure.TrimError):
        bench.parse(text, 3.3, 27.0)


def test_a_run_at_other_conditions_fails():
    from trim import bench
    with pytest.raises(procedure.TrimError):
        bench.parse(RUN_OUTPUT, 3.0, 27.0)
    with pytest.raises(procedure.TrimError):
        bench.parse(RUN_OUTPUT, 3.3, 125.0)
