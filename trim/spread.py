# -----------------------------------------------------------------------------
# spread.py : chopped untrimmed offset at default codes
# -----------------------------------------------------------------------------
"""Command bench behind make spread.

The trim bench's untrimmed figure without the trim: a zero-field and a
+20 mT reading at the corner at default codes, through the trim bench's own
readings, so each sample costs two chopped runs in place of the trim's
eleven to sixteen.
"""

import sys

from trim import procedure
from trim.bench import open_readings


def untrimmed(read, vref, supply):
    """Offset in mT and sensitivity in mV/mT at default codes, computed as
    the trim bench computes offset_untrimmed_mt."""
    zero, sens = procedure.verify(read, procedure.BIAS_DEFAULT, procedure.OFS_ZERO, supply)
    if sens <= 0:
        raise procedure.TrimError(f"sensitivity {sens:g} mV/mT is not positive")
    return 1000 * (zero - vref) / sens, sens


def main():
    opened = open_readings("spread")
    if opened is None:
        return 2
    readings, vdd, vref, temp = opened

    def at_corner(field, bias, ofs):
        return readings.read(vdd, vref, temp, field, bias, ofs)

    try:
        offset, sens = untrimmed(at_corner, vref, vdd)
    except procedure.TrimError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1

    print(f"offset_untrimmed_mt = {offset:.6g}")
    print(f"sens_untrimmed_mv_per_mt = {sens:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
