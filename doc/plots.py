# -----------------------------------------------------------------------------
# plots.py : datasheet curves from one sign-off run
# -----------------------------------------------------------------------------
"""Draws the datasheet's curves from the tables that a run of signoff/riesh.toml
leaves in its spec folder. Every table is read before the first curve is
drawn, so a missing or garbled one leaves the old figures in place."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(DOC)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
sys.path.insert(0, DOC)
import crossings  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
from trim import procedure  # noqa: E402

SIZE = (6, 3.2)
DPI = 110
FIGURE = re.compile(r"^(\w+) = (.*)$")
CONTRIBUTOR = re.compile(r"^contributor (\S+): (\S+) nV/rtHz at S2$")
TRIM_FIGURES = ("bias_code", "ofs_code", "sens_untrimmed_mv_per_mt", "offset_untrimmed_mt",
                "sens_mv_per_mt", "offset_mt")


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Logs and places
# -----------------------------------------------------------------------------

def read_figures(path):
    """Figures that a log prints as "name = number", each name's values in
    order. A name that carries no number is garbled."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such log")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}:{number}: {match.group(1)} is not a number") from None
            if not np.isfinite(value):
                raise PlotError(f"{path}:{number}: {match.group(1)} is not finite")
            figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def read_contributors(path):
    """Noise contributors that the noise bench's post log lists, largest
    first, as (device, nV/rtHz at S2)."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such log")
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.startswith("contributor "):
                continue
            match = CONTRIBUTOR.match(line.strip())
            try:
                value = float(match.group(2)) if match else float("nan")
            except ValueError:
                value = float("nan")
            if not np.isfinite(value) or value < 0:
                raise PlotError(f"{path}:{number}: garbled contributor line")
            found.append((match.group(1), value))
    if not found:
        raise PlotError(f"{path}: no contributors")
    return sorted(found, key=lambda pair: pair[1], reverse=True)


def worst_place(run, figure):
    """Place ('slow_cold sample 4') of the worst value of the row that
    judges a figure, as values.csv lists it."""
    row = next((row for row in run.rows() if row["figure"] == figure), None)
    if row is None:
        raise PlotError(f"no row judges {figure}")
    entries = [entry for entry in run.values if entry["row"] == row["name"]]
    if not entries:
        raise PlotError(f"values.csv has no {row['name']} values")
    worst = max(entries, key=lambda entry: crossings.badness(row, entry["value"]))
    return worst["where"]


def caption(run, bench, text):
    return f"{text}\n{run.label}, {run.bench_view(bench)}"


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def corner_colours(names):
    return {name: f"C{index}" for index, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Transfer curve
# -----------------------------------------------------------------------------

def load_transfer(run, corner="tt"):
    folder = os.path.join(run.bench("dc"), corner)
    phase_a = measure.read_table(os.path.join(folder, "dc_a.txt"), ["out"])
    phase_b = measure.read_table(os.path.join(folder, "dc_b.txt"), ["out"])
    if not np.array_equal(phase_a["x"], phase_b["x"]):
        raise PlotError(f"{folder}: the two phases were swept on different fields")
    return {"field": phase_a["x"] * 1e3, "a": phase_a["out"], "b": phase_b["out"],
            "average": (phase_a["out"] + phase_b["out"]) / 2, "corner": corner}


def draw_transfer(run, data, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    field = data["field"]
    for key, label, style in (("a", "phase A", "-"), ("b", "phase B", "--"),
                              ("average", "average", ":")):
        left.plot(field, data[key], style, lw=1.2, label=label)
        slope, offset = np.polyfit(field, data[key], 1)
        right.plot(field, 1e6 * (data[key] - slope * field - offset), style, lw=1.2, marker=".",
                   ms=3, label=f"{label}, {slope * 1e3:.3f} mV/mT")
    left.set_xlabel("field (mT)")
    left.set_ylabel("OUT (V)")
    left.legend(fontsize=7)
    right.set_xlabel("field (mT)")
    right.set_ylabel("from straight line (uV)")
    right.legend(fontsize=6)
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(caption(run, "dc", f"transfer at {data['corner']}, choppers held in each phase"),
                    fontsize=8)
    finish(figure, path)


# -----------------------------------------------------------------------------
# Frequency response
# -----------------------------------------------------------------------------

def load_ac(run):
    data = {}
    for corner in runs.corners(run.bench("ac")):
        for phase in ("a", "b"):
            table = measure.read_table(os.path.join(run.bench("ac"), corner, f"ac_{phase}.txt"),
                                       ["re", "im"])
            data[(corner, phase)] = (table["x"], np.abs(table["re"] + 1j * table["im"]))
    if not data:
        raise PlotError("the ac bench ran at no corner")
    return data


def draw_ac(run, data, path):
    figure, axis = plt.subplots(figsize=SIZE)
    names = list(dict.fromkeys(corner for corner, _ in data))
    colours = corner_colours(names)
    for (corner, phase), (frequency, gain) in data.items():
        # the field source is 1 T, so V/T reads directly as mV/mT
        axis.semilogx(frequency, 20 * np.log10(gain), "-" if phase == "a" else "--",
                      color=colours[corner], lw=1.1, label=corner if phase == "a" else None)
    axis.axvline(200e3, color="0.4", lw=0.8, ls=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB re 1 mV/mT")
    axis.set_ylim(-40, 30)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.tick_params(labelsize=7)
    axis.set_title(caption(run, "ac", "field to OUT, choppers held in phase A (solid) and B "
                                      "(dashed), 200 kHz dotted"), fontsize=8)
    finish(figure, path)


# -----------------------------------------------------------------------------
# Step
# -----------------------------------------------------------------------------

def load_step(run, corner="tt"):
    table = measure.read_table(os.path.join(run.bench("step"), corner, "step.txt"), ["out"])
    times = np.arange(1e-6, table["x"][-1], 25e-9)
    return {"t": table["x"], "out": table["out"], "times": times, "corner": corner,
            "average": measure.period_average(table["x"], table["out"], times)}


def draw_step(run, data, path):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data["t"] * 1e6, data["out"], lw=0.5, color="0.6", label="OUT")
    axis.plot(data["times"] * 1e6, data["average"], lw=1.5, color="C0",
              label="one-period average")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.set_title(caption(run, "step", f"10 mT step at 4 us, {data['corner']}"), fontsize=8)
    finish(figure, path)


# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

def load_wakeup(run, corner="tt"):
    folder = os.path.join(run.bench("startup"), corner)
    out_op, current_op = measure.read_values(os.path.join(folder, "startup_op.txt"), 2)
    curves = {}
    for held in ("low", "high"):
        table = measure.read_table(os.path.join(folder, f"wake_{held}.txt"), ["out", "iplate", "pd"])
        t = table["x"]
        release = t[np.nonzero(table["pd"] < 0.5 * table["pd"][0])[0][0]]
        times = np.arange(release + measure.CHOP_PERIOD, t[-1], 25e-9)
        curves[held] = {
            "time": times - release,
            "out_mt": (measure.period_average(t, table["out"], times) - out_op)
            * 1000 / measure.SENSITIVITY_MV_PER_MT,
            "current_pct": 100 * (measure.period_average(t, table["iplate"], times) / current_op - 1),
        }
    return {"curves": curves, "corner": corner}


def draw_wakeup(run, data, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for held, style in (("low", "-"), ("high", "--")):
        curve = data["curves"][held]
        top.plot(curve["time"] * 1e6, curve["out_mt"], style, lw=1, label=f"CLK held {held}")
        bottom.plot(curve["time"] * 1e6, curve["current_pct"], style, lw=1, label=f"CLK held {held}")
    top.axhspan(-1, 1, color="C2", alpha=0.2, label="1 mT")
    bottom.axhspan(-2, 2, color="C2", alpha=0.2, label="2%")
    top.set_ylabel("OUT from op (mT)")
    bottom.set_ylabel("plate current\nfrom op (%)")
    bottom.set_xlabel("time from PD release (us)")
    for axis in (top, bottom):
        axis.axvline(20, color="0.3", lw=0.8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    top.set_title(caption(run, "startup", f"one-period averages after PD falls, {data['corner']}"),
                  fontsize=8)
    finish(figure, path)


# -----------------------------------------------------------------------------
# Ripple
# -----------------------------------------------------------------------------

def load_ripple(run):
    # the chop bench runs only mismatch samples, so tt's first sample stands for tt
    places = ["tt sample 1"]
    worst = worst_place(run, "chop.ripple_mt_pp")
    if worst not in places:
        places.append(worst)
    data = {}
    for place in places:
        table = measure.read_table(os.path.join(run.bench("chop"), runs.sample_folder(place),
                                                "chop.txt"), ["out", "s1", "vref", "iplate"])
        t = table["x"]
        period = measure.CHOP_PERIOD
        start, stop = t[-1] - 8 * period + period / 2, t[-1] - period / 2
        inside = (t >= start) & (t <= stop)
        ripple = measure.ripple_pp(t, table["out"], start, stop) * 1e3
        out = table["out"][inside] - measure.running_mean(t, table["out"], t[inside])
        data[place] = ((t[inside] - start) * 1e6, 1e3 * out,
                       ripple / measure.SENSITIVITY_MV_PER_MT)
    return data


def draw_ripple(run, data, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for place, (t, out, ripple) in data.items():
        label = place if place == "tt sample 1" else f"{place}, worst ripple"
        axis.plot(t, out, lw=0.9, label=f"{label}, {ripple:.3f} mT pp")
    axis.set_xlabel("time over the last eight periods less half a period at each end (us)")
    axis.set_ylabel("OUT less its running one-period mean (mV)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.set_title(caption(run, "chop", "chopping ripple at zero field, 10 mV is 1 mT"),
                   fontsize=8)
    finish(figure, path)


# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------

def load_trim(run):
    folder = run.bench("trim")
    if not os.path.isdir(folder):
        raise PlotError(f"no trim bench in {run.spec}")
    data = {}
    for name in sorted(os.listdir(folder)):
        if not os.path.isdir(os.path.join(folder, name)):
            continue
        figures = read_figures(os.path.join(folder, name, "command.log"))
        missing = [key for key in TRIM_FIGURES if len(figures.get(key, [])) != 1]
        if missing:
            raise PlotError(f"{folder}/{name}: no single {', '.join(missing)}")
        corner = name.split("_sample_")[0]
        data.setdefault(corner, []).append({key: figures[key][0] for key in TRIM_FIGURES})
    if not data:
        raise PlotError(f"{folder}: no trim runs")
    order = [corner for corner in runs.CORNER_ORDER if corner in data]
    return {corner: data[corner] for corner in order + sorted(set(data) - set(order))}


def draw_trim_codes(run, data, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    colours = corner_colours(data)
    for corner, samples in data.items():
        left.plot([s["sens_untrimmed_mv_per_mt"] for s in samples], [s["bias_code"] for s in samples],
                  "o", ms=4, color=colours[corner], label=corner)
        right.plot([s["offset_untrimmed_mt"] for s in samples], [s["ofs_code"] for s in samples],
                   "o", ms=4, color=colours[corner], label=corner)

    # codes that the nominal steps give
    every = [s for samples in data.values() for s in samples]
    sens = np.linspace(min(s["sens_untrimmed_mv_per_mt"] for s in every) - 0.1,
                       max(s["sens_untrimmed_mv_per_mt"] for s in every) + 0.1, 50)
    scale = procedure.bias_scale(procedure.BIAS_DEFAULT) * procedure.TARGET_MV_PER_MT / sens
    left.plot(sens, (scale - 0.84) / 0.01, color="0.5", lw=0.8, label="nominal step")
    offset = np.linspace(min(s["offset_untrimmed_mt"] for s in every) - 0.3,
                         max(s["offset_untrimmed_mt"] for s in every) + 0.3, 50)
    right.plot(offset, procedure.OFS_ZERO - offset * procedure.TARGET_MV_PER_MT / procedure.OFS_STEP_MV,
               color="0.5", lw=0.8, label="nominal step")

    left.set_xlabel("untrimmed sensitivity (mV/mT)")
    left.set_ylabel("BIAS code")
    right.set_xlabel("untrimmed offset (mT)")
    right.set_ylabel("OFS code")
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.suptitle(caption(run, "trim", "trim codes at 27 C and 3.3 V against the untrimmed "
                                         "figures at the corner"), fontsize=8)
    finish(figure, path)


def draw_trim_results(run, data, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    names = list(data)
    for index, corner in enumerate(names):
        samples = data[corner]
        left.plot([index] * len(samples), [s["sens_mv_per_mt"] for s in samples], "o", ms=4)
        right.plot([index] * len(samples), [s["offset_mt"] for s in samples], "o", ms=4)
    limits = {row["figure"]: row for row in run.rows()}
    for axis, figure_name, label in ((left, "trim.sens_mv_per_mt", "mV/mT"),
                                     (right, "trim.offset_mt", "mT")):
        row = limits.get(figure_name)
        if row is None or "min" not in row or "max" not in row:
            raise PlotError(f"no row with both limits judges {figure_name}")
        axis.axhspan(row["min"], row["max"], color="C2", alpha=0.12)
        axis.set_xticks(range(len(names)), names, fontsize=7)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    left.set_title("trimmed sensitivity", fontsize=8)
    right.set_title("residual offset", fontsize=8)
    figure.suptitle(caption(run, "trim", "trim at 27 C and 3.3 V, measured at the corner, "
                                         "limits shaded"), fontsize=8)
    finish(figure, path)


# -----------------------------------------------------------------------------
# Noise contributors
# -----------------------------------------------------------------------------

def load_noise(run):
    places = ["tt"]
    worst = worst_place(run, "noise.nt_per_rthz")
    if worst not in places:
        places.append(worst)
    data = {}
    for place in places:
        folder = os.path.join(run.bench("noise"), runs.sample_folder(place))
        total = read_figures(os.path.join(folder, "run.log")).get("nt_per_rthz")
        if not total or len(total) != 1:
            raise PlotError(f"{folder}/run.log: no single nt_per_rthz")
        data[place] = (read_contributors(os.path.join(folder, "post.log")), total[0])
    return data


def draw_noise(run, data, path):
    figure, axis = plt.subplots(figsize=SIZE)
    devices = list(dict.fromkeys(device for contributors, _ in data.values()
                                 for device, _ in contributors))
    height = 0.8 / len(data)
    for index, (place, (contributors, total)) in enumerate(data.items()):
        values = dict(contributors)
        positions = [devices.index(device) + index * height for device in values]
        axis.barh(positions, list(values.values()), height=height,
                  label=f"{place}, {total:.0f} nT/rtHz in all")
    axis.set_yticks([position + 0.4 - height / 2 for position in range(len(devices))],
                    [device.removeprefix("xdut.") for device in devices], fontsize=7)
    axis.invert_yaxis()
    largest = max(value for contributors, _ in data.values() for _, value in contributors)
    axis.set_xlim(0, 1.5 * largest)
    axis.set_xlabel("nV/rtHz at S2, 100 kHz")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3, axis="x")
    axis.tick_params(labelsize=7)
    axis.set_title(caption(run, "noise", "largest noise contributors, unchopped .noise in "
                                         "phase A (an estimate)"), fontsize=8)
    finish(figure, path)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

FIGURES = [
    ("transfer_tt.png", load_transfer, draw_transfer),
    ("ac_corners.png", load_ac, draw_ac),
    ("step_tt.png", load_step, draw_step),
    ("wakeup_tt.png", load_wakeup, draw_wakeup),
    ("ripple.png", load_ripple, draw_ripple),
    ("trim_codes.png", load_trim, draw_trim_codes),
    ("trim_samples.png", load_trim, draw_trim_results),
    ("noise_contributors.png", load_noise, draw_noise),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("spec", nargs="?", default=runs.DEFAULT_SPEC)
    parser.add_argument("--commit", help="commit of the make test run, if not the newest "
                                         "commit that holds its inputs")
    parser.add_argument("--out", default=DOC)
    args = parser.parse_args(argv)
    try:
        run = runs.open_run(os.path.abspath(args.spec), "riesh", args.commit)
        loaded = [(name, loader(run), draw) for name, loader, draw in FIGURES]
        for name, data, draw in loaded:
            draw(run, data, os.path.join(args.out, name))
    except (PlotError, runs.RunError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
