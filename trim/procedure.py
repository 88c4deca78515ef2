# -----------------------------------------------------------------------------
# procedure.py : production trim of offset and sensitivity
# -----------------------------------------------------------------------------
"""Offset at zero field, gain at +20 mT, offset again, then verification.

A reading is the output voltage averaged over whole chopping periods, for a
field in mT and the two trim codes. Any callable read(field_mt, bias, ofs)
serves as the source: the trim bench's transistor runs, the model, or a
tester. The codes follow the design's steps:

    stage current   I0 (0.84 + 0.01 bias)        bias 0..31, default 16
    offset step     3.1 mV at the output per code ofs 0..63, 32 is zero

The offset step follows the feedback resistor's corner, so once the first
offset correction is large enough it is measured rather than assumed.
"""

import math
from dataclasses import dataclass

BIAS_DEFAULT = 16
BIAS_MAX = 31
OFS_ZERO = 32
OFS_MAX = 63
OFS_STEP_MV = 3.1
TARGET_MV_PER_MT = 10.0
GAIN_FIELD_MT = 20.0
STEP_MEASURE_CODES = 4


class TrimError(Exception):
    pass


@dataclass
class Trim:
    bias: int
    ofs: int
    offset_untrimmed_mv: float
    sens_untrimmed_mv_per_mt: float
    ofs_step_mv: float


def check_reading(value, supply):
    """A reading must be a finite voltage between the rails."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"reading {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"reading {value!r} is not finite")
    if not 0.0 < value < supply:
        raise TrimError(f"reading {value:g} V is outside the rails 0 to {supply:g} V")
    return float(value)


def bias_scale(code):
    return 0.84 + 0.01 * code


def nearest_code(value, low, high):
    """Round half away from zero, then clamp."""
    code = math.floor(value + 0.5) if value >= 0 else -math.floor(-value + 0.5)
    return max(low, min(high, code))


def ofs_correction(offset_mv, step_mv=OFS_STEP_MV):
    """Codes that move the output by -offset_mv."""
    return -offset_mv / step_mv


def measured_step(before, after, codes):
    """Offset step in mV from two zero-field readings codes apart, or the
    nominal step when the codes are too close to measure it."""
    if abs(codes) < STEP_MEASURE_CODES:
        return OFS_STEP_MV
    step = 1000 * (after - before) / codes
    if not 0.5 * OFS_STEP_MV < step < 2 * OFS_STEP_MV:
        raise TrimError(f"offset step {step:.3g} mV is outside half to twice {OFS_STEP_MV} mV")
    return step


def bias_for(sens_mv_per_mt, bias):
    """Bias code that brings a sensitivity measured at code bias to target."""
    if sens_mv_per_mt <= 0:
        raise TrimError(f"sensitivity {sens_mv_per_mt:g} mV/mT is not positive")
    wanted = bias_scale(bias) * TARGET_MV_PER_MT / sens_mv_per_mt
    return nearest_code((wanted - 0.84) / 0.01, 0, BIAS_MAX)


def trim(read, vref, supply):
    """Run the trim on read(field_mt, bias, ofs) and return the codes."""

    def reading(field, bias, ofs):
        return check_reading(read(field, bias, ofs), supply)

    # offset at zero field
    zero = reading(0.0, BIAS_DEFAULT, OFS_ZERO)
    offset_untrimmed = 1000 * (zero - vref)
    ofs = nearest_code(OFS_ZERO + ofs_correction(offset_untrimmed), 0, OFS_MAX)

    # gain at +20 mT against zero field, both at the new offset code
    zero_ofs = reading(0.0, BIAS_DEFAULT, ofs) if ofs != OFS_ZERO else zero
    step = measured_step(zero, zero_ofs, ofs - OFS_ZERO)
    high = reading(GAIN_FIELD_MT, BIAS_DEFAULT, ofs)
    sens = 1000 * (high - zero_ofs) / GAIN_FIELD_MT
    bias = bias_for(sens, BIAS_DEFAULT)

    # offset again, since the gain code moves it
    again = reading(0.0, bias, ofs)
    ofs = nearest_code(ofs + ofs_correction(1000 * (again - vref), step), 0, OFS_MAX)

    # verification, one code further where the step was not the DAC's own
    residual = 1000 * (reading(0.0, bias, ofs) - vref)
    if abs(residual) > 0.5 * step:
        neighbour = max(0, min(OFS_MAX, ofs - (1 if residual > 0 else -1)))
        if neighbour != ofs:
            other = 1000 * (reading(0.0, bias, neighbour) - vref)
            if abs(other) < abs(residual):
                ofs = neighbour

    return Trim(bias=bias, ofs=ofs, offset_untrimmed_mv=offset_untrimmed,
                sens_untrimmed_mv_per_mt=sens, ofs_step_mv=step)


def verify(read, bias, ofs, supply):
    """Zero-field reading in V and sensitivity in mV/mT at the given codes."""
    zero = check_reading(read(0.0, bias, ofs), supply)
    high = check_reading(read(GAIN_FIELD_MT, bias, ofs), supply)
    return zero, 1000 * (high - zero) / GAIN_FIELD_MT
