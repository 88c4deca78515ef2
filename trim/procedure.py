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

The trim refuses a part whose codes fall beyond their ranges, whose gain
reading lies outside 5 to 20 mV/mT, or whose offset and gain, read again at
the final codes, miss 0.25 mT at 10 mV/mT (the specification's offset row
at 27 C, referred as the offset_27c row takes it) or 10 mV/mT +-3%. It
still runs to its end on clamped codes, and TrimRefused carries them with
the final readings.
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

# a residual beyond half a step may leave a neighbouring code nearer zero
NEIGHBOUR_STEPS = 0.5

# refusal limits
GAIN_READING_MV_PER_MT = (5.0, 20.0)
FINAL_GAIN_MV_PER_MT = (9.7, 10.3)
FINAL_OFFSET_MT = 0.25


class TrimError(Exception):
    pass


@dataclass
class Trim:
    bias: int
    ofs: int
    offset_untrimmed_mv: float
    sens_untrimmed_mv_per_mt: float
    ofs_step_mv: float
    offset_mv: float
    sens_mv_per_mt: float


class TrimRefused(TrimError):
    """The part cannot be trimmed. trim holds the clamped codes and the final
    readings, failures the (check, text) pairs that refused it."""

    def __init__(self, trim, failures):
        self.trim = trim
        self.failures = list(failures)
        super().__init__("; ".join(text for _, text in self.failures))

    @property
    def checks(self):
        return {check for check, _ in self.failures}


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


def rounded(value):
    """Round half away from zero."""
    return math.floor(value + 0.5) if value >= 0 else -math.floor(-value + 0.5)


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
    """Bias code, before clamping, that brings a sensitivity measured at code
    bias to target."""
    if sens_mv_per_mt <= 0:
        raise TrimError(f"sensitivity {sens_mv_per_mt:g} mV/mT is not positive")
    wanted = bias_scale(bias) * TARGET_MV_PER_MT / sens_mv_per_mt
    return rounded((wanted - 0.84) / 0.01)


def trim(read, vref, supply):
    """Run the trim on read(field_mt, bias, ofs) and return the codes, or
    raise TrimRefused with the clamped codes for a part it cannot trim."""
    failures = []

    def reading(field, bias, ofs):
        return check_reading(read(field, bias, ofs), supply)

    def code(value, high, name):
        chosen = rounded(value)
        if not 0 <= chosen <= high:
            failures.append((name, f"{name} {chosen} is outside 0 to {high}"))
        return max(0, min(high, chosen))

    # offset at zero field
    zero = reading(0.0, BIAS_DEFAULT, OFS_ZERO)
    offset_untrimmed = 1000 * (zero - vref)
    ofs = code(OFS_ZERO + ofs_correction(offset_untrimmed), OFS_MAX, "offset code")

    # gain at +20 mT against zero field, both at the new offset code
    zero_ofs = reading(0.0, BIAS_DEFAULT, ofs) if ofs != OFS_ZERO else zero
    try:
        step = measured_step(zero, zero_ofs, ofs - OFS_ZERO)
    except TrimError as error:
        failures.append(("offset step", str(error)))
        step = OFS_STEP_MV
    gain_codes = (BIAS_DEFAULT, ofs)
    high = reading(GAIN_FIELD_MT, *gain_codes)
    sens = 1000 * (high - zero_ofs) / GAIN_FIELD_MT
    low_limit, high_limit = GAIN_READING_MV_PER_MT
    if not low_limit <= sens <= high_limit:
        failures.append(("gain reading", f"gain reading {sens:.4g} mV/mT is outside "
                                         f"{low_limit:g} to {high_limit:g} mV/mT"))
    # a gain of the wrong sign has no code, so the default stays
    bias = code(bias_for(sens, BIAS_DEFAULT), BIAS_MAX, "bias code") if sens > 0 else BIAS_DEFAULT

    # offset again, since the gain code moves it
    again = reading(0.0, bias, ofs)
    ofs = code(ofs + ofs_correction(1000 * (again - vref), step), OFS_MAX, "offset code")

    # verification, one code further where the step was not the DAC's own
    final_zero = reading(0.0, bias, ofs)
    residual = 1000 * (final_zero - vref)
    if abs(residual) > NEIGHBOUR_STEPS * step:
        neighbour = max(0, min(OFS_MAX, ofs - (1 if residual > 0 else -1)))
        if neighbour != ofs:
            other_zero = reading(0.0, bias, neighbour)
            other = 1000 * (other_zero - vref)
            if abs(other) < abs(residual):
                ofs, final_zero, residual = neighbour, other_zero, other

    # offset and gain at the final codes; the gain reading is reused when
    # the codes did not move
    final_high = high if (bias, ofs) == gain_codes else reading(GAIN_FIELD_MT, bias, ofs)
    final_sens = 1000 * (final_high - final_zero) / GAIN_FIELD_MT
    if abs(residual) > FINAL_OFFSET_MT * TARGET_MV_PER_MT:
        failures.append(("final offset", f"final offset {residual:.3g} mV is beyond "
                                         f"{FINAL_OFFSET_MT:g} mT at {TARGET_MV_PER_MT:g} mV/mT"))
    low_limit, high_limit = FINAL_GAIN_MV_PER_MT
    if not low_limit <= final_sens <= high_limit:
        failures.append(("final gain", f"final gain {final_sens:.4g} mV/mT is outside "
                                       f"{low_limit:g} to {high_limit:g} mV/mT"))

    result = Trim(bias=bias, ofs=ofs, offset_untrimmed_mv=offset_untrimmed,
                  sens_untrimmed_mv_per_mt=sens, ofs_step_mv=step,
                  offset_mv=residual, sens_mv_per_mt=final_sens)
    if failures:
        raise TrimRefused(result, failures)
    return result


def verify(read, bias, ofs, supply):
    """Zero-field reading in V and sensitivity in mV/mT at the given codes."""
    zero = check_reading(read(0.0, bias, ofs), supply)
    high = check_reading(read(GAIN_FIELD_MT, bias, ofs), supply)
    return zero, 1000 * (high - zero) / GAIN_FIELD_MT
