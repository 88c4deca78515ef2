# -----------------------------------------------------------------------------
# drift.py : trimmed offset at the corner over many draws
# -----------------------------------------------------------------------------
"""Command bench behind make drift.

The trim bench's trim at 27 C and 3.3 V, then the offset and sensitivity at
the corner's supply and temperature at the final codes, without the duty and
IBIAS checks, so a sample costs about eight chopped runs in place of the trim
bench's twelve to seventeen. The untrimmed offset printed is the trim's own
first reading at 27 C and 3.3 V.

The readings run at a relative tolerance of 1e-4. At ngspice's default of
1e-3 a chopped reading of the slow process at 27 C read 1.5 mV low, and the
residual after trim is the small difference of two such readings.
"""

import sys

from trim import procedure
from trim.bench import open_readings, report, trimmed

OPTIONS = " reltol=1e-4"


def measure(readings, vdd, vref, temp):
    """Figures of one part, and the trim's refusal or None."""

    def at_corner(field, bias, ofs):
        return readings.read(vdd, vref, temp, field, bias, ofs)

    codes, refusal = trimmed(readings)
    if codes.sens_untrimmed_mv_per_mt <= 0:
        raise procedure.TrimError(f"gain reading {codes.sens_untrimmed_mv_per_mt:g} mV/mT "
                                  "at 27 C is not positive")
    zero, sens = procedure.verify(at_corner, codes.bias, codes.ofs, vdd)
    if sens <= 0:
        raise procedure.TrimError(f"sensitivity {sens:g} mV/mT at the corner is not positive")
    figures = {
        "accepted": 0 if refusal else 1,
        "bias_code": codes.bias,
        "ofs_code": codes.ofs,
        "offset_untrimmed_27c_mt": codes.offset_untrimmed_mv / codes.sens_untrimmed_mv_per_mt,
        "offset_27c_mt": codes.offset_mv / procedure.TARGET_MV_PER_MT,
        "offset_mt": 1000 * (zero - vref) / sens,
        "sens_mv_per_mt": sens,
        "readings": len(readings.cache),
    }
    return figures, refusal


def main():
    opened = open_readings("drift", OPTIONS)
    if opened is None:
        return 2
    readings, vdd, vref, temp = opened
    try:
        figures, refusal = measure(readings, vdd, vref, temp)
    except procedure.TrimError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    report("drift", figures, refusal)
    return 0


if __name__ == "__main__":
    sys.exit(main())
