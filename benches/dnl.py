# -----------------------------------------------------------------------------
# dnl.py : linearity figures of the trim DACs
# -----------------------------------------------------------------------------
"""Run as a post script, `python3 benches/dnl.py ofsdac` or `biasdac`, it
reads the table that the bench wrote with wrdata in $SIGNOFF_DIR and prints
its figures as "name = number". A missing or garbled table exits non-zero.

The DNL is signed: the step furthest from the mean step keeps its sign, so a
row holds it between -0.3 and +0.3 LSB.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SENSITIVITY_MV_PER_MT = 10.0
BIAS_DEFAULT = 16


class DnlError(Exception):
    pass


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def read_codes(path, columns, codes):
    """Read a wrdata table of `columns` vectors over the scale 0..codes-1."""
    try:
        table = measure.read_table(path, [f"column{index}" for index in range(columns)])
    except measure.MeasureError as error:
        raise DnlError(str(error)) from None
    if len(table["x"]) != codes or np.any(table["x"] != np.arange(codes)):
        raise DnlError(f"{path}: expected codes 0 to {codes - 1}")
    return np.column_stack([table[f"column{index}"] for index in range(columns)])


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

def mean_step(values):
    return (values[-1] - values[0]) / (len(values) - 1)


def dnl(values):
    """Each step's error in mean steps (LSB)."""
    step = mean_step(values)
    if step == 0:
        raise DnlError("flat transfer")
    return np.diff(values) / step - 1.0


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return float(errors[int(np.argmax(np.abs(errors)))])


def monotonic(values):
    """1 when every step rises, else 0."""
    return int(bool(np.all(np.diff(values) > 0)))


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def figures_ofsdac(directory):
    table = read_codes(os.path.join(directory, "ofsdac.txt"), 2, 64)
    output, current = table[:, 0], table[:, 1]
    return {
        "dnl_lsb": worst(dnl(output)),
        "monotonic": monotonic(output),
        "step_mt": 1000 * mean_step(output) / SENSITIVITY_MV_PER_MT,
        "zero_lsb": current[32] / mean_step(current),
    }


def figures_biasdac(directory):
    table = read_codes(os.path.join(directory, "biasdac.txt"), 1, 32)
    current = table[:, 0]
    nominal = current[BIAS_DEFAULT]
    if nominal <= 0:
        raise DnlError("no stage current at the default code")
    return {
        "dnl_lsb": worst(dnl(current)),
        "monotonic": monotonic(current),
        "step_pct": 100 * mean_step(current) / nominal,
        "code0_pct": 100 * current[0] / nominal,
        "stage_ua": 1e6 * nominal,
    }


KINDS = {"ofsdac": figures_ofsdac, "biasdac": figures_biasdac}


def main(argv):
    if len(argv) != 2 or argv[1] not in KINDS:
        print(f"usage: dnl.py {{{','.join(KINDS)}}}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("dnl: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = KINDS[argv[1]](directory)
    except DnlError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
