# -----------------------------------------------------------------------------
# plots.py : datasheet figures from the last sign-off run
# -----------------------------------------------------------------------------
"""Draws doc/*.png from the tables that `signoff run signoff/riesh.toml`
leaves in build/signoff/riesh/spec. Every figure has the array extracted and
the other blocks on their schematics."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "riesh", "spec")
CORNERS = ["tt", "slow", "slow_cold", "fast"]
SOURCE = "array extracted, signoff run signoff/riesh.toml"


def step_figure(path):
    table = measure.read_table(os.path.join(RUN, "step", "tt", "step.txt"), ["out"])
    t, out = table["x"], table["out"]
    times = np.arange(1e-6, t[-1], 25e-9)
    average = measure.period_average(t, out, times)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=110)
    axis.plot(t * 1e6, out, lw=0.5, color="0.6", label="OUT")
    axis.plot(times * 1e6, average, lw=1.5, color="C0", label="one-period average")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"10 mT step at 4 us, tt ({SOURCE})", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def ac_figure(path):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=110)
    for corner in CORNERS:
        table = measure.read_table(os.path.join(RUN, "ac", corner, "ac_a.txt"), ["re", "im"])
        # the field source is 1 T, so V/T reads directly as mV/mT
        gain = np.abs(table["re"] + 1j * table["im"])
        axis.semilogx(table["x"], 20 * np.log10(gain), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB re 1 mV/mT")
    axis.set_ylim(-40, 30)
    axis.set_title(f"field to OUT, choppers held in phase A ({SOURCE})", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)


def trim_figure(path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=110)
    for index, corner in enumerate(CORNERS):
        sens, offset = [], []
        folder = os.path.join(RUN, "trim")
        for name in sorted(os.listdir(folder)):
            if not name.startswith(corner + "_sample_"):
                continue
            with open(os.path.join(folder, name, "command.log")) as handle:
                text = handle.read()
            values = dict(re.findall(r"^(sens_mv_per_mt|offset_mt) = (\S+)$", text, re.M))
            if len(values) != 2:
                raise SystemExit(f"plots: no trim figures in {name}")
            sens.append(float(values["sens_mv_per_mt"]))
            offset.append(float(values["offset_mt"]))
        left.plot([index] * len(sens), sens, "o", ms=4)
        right.plot([index] * len(offset), offset, "o", ms=4)
    for axis, low, high, label in ((left, 9.7, 10.3, "mV/mT"), (right, -1.5, 1.5, "mT")):
        axis.axhspan(low, high, color="C2", alpha=0.12)
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    left.set_title("trimmed sensitivity", fontsize=8)
    right.set_title("residual offset", fontsize=8)
    figure.suptitle(f"trim at 27 C and 3.3 V, six mismatch samples ({SOURCE})", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if not os.path.isdir(RUN):
        raise SystemExit(f"plots: no sign-off run in {RUN}")
    step_figure(os.path.join(ROOT, "doc", "step_tt.png"))
    ac_figure(os.path.join(ROOT, "doc", "ac_corners.png"))
    trim_figure(os.path.join(ROOT, "doc", "trim_samples.png"))


if __name__ == "__main__":
    main()
