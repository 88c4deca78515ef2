# -----------------------------------------------------------------------------
# records.py : trim, linearity and ripple records on the model
# -----------------------------------------------------------------------------
"""Writes doc/records.rst and its three PNGs from a sign-off run's spec
folder: the model's parameters from spec/model/<corner>/model.params, the
parameter spreads from the 30-sample block runs and the 6 trim samples,
and the transistors' func run beside the model's ripple.

    python3 model/records.py [SPEC] [--model FOLDER] [--commit HASH]

Every table and log is read before a record is written, and any missing or
garbled one stops the script, so the committed record is never half new.
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import sys
import textwrap
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
import runs  # noqa: E402
from model import runner  # noqa: E402
from trim import procedure  # noqa: E402

DOC = os.path.join(ROOT, "doc")
LIMITS = os.path.join(ROOT, "signoff", "riesh.limits.toml")
WORK = os.path.join(ROOT, "build", "records")
CORNERS = runs.CORNER_ORDER
SIZE = (6, 3.2)
DPI = 110

# trim draws
DRAWS = 250
SEED = 1729
WORKERS = 2
DRAWN = ("offset_v", "ofs_step_v", "bias_step", "plate_current_a", "hall_gain_v_per_at")

# linearity
FIELD_STEP_MT = 2.0
SPANS_MT = (40.0, 20.0)

# ripple
RIPPLE_PERIODS = 64
SPECTRUM_TOP_HZ = 50e6
HARMONICS = 5
CHOPPING_HZ = runner.CHOPPING_HZ
TRANSISTOR_WINDOW = (6.0e-6, 7.5e-6)
TRANSISTOR_STEP = 0.25e-9

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Logs and limits
# -----------------------------------------------------------------------------

def log_value(path, name):
    """The one number that a log prints as `name = number`."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such log")
    found = []
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1) == name:
                found.append(match.group(2))
    if len(found) != 1:
        raise RecordError(f"{path}: {name} is printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {name} is not finite")
    return value


def sample_values(folder, corner, log, name):
    """A figure of every mismatch sample of a corner, in sample order."""
    if not os.path.isdir(folder):
        raise RecordError(f"no bench folder {folder}")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = sorted((int(match.group(1)), entry) for entry in os.listdir(folder)
                     if (match := pattern.match(entry)))
    if len(samples) < 2:
        raise RecordError(f"{folder}: {len(samples)} samples at {corner}, at least 2 needed")
    numbers = [number for number, _ in samples]
    if numbers != list(range(1, len(samples) + 1)):
        raise RecordError(f"{folder}: samples at {corner} are not numbered 1 to {len(samples)}")
    return np.array([log_value(os.path.join(folder, entry, log), name) for _, entry in samples])


def spread(values):
    """Mean, sigma (n - 1) and count."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RecordError("a spread needs at least two values")
    return float(values.mean()), float(values.std(ddof=1)), int(values.size)


def read_limits(path=LIMITS):
    """Trim limits and each corner's supply and VREF."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = {row["name"]: row for row in data.get("spec", [])}
    limits = {}
    for name in ("sensitivity", "offset_27c"):
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise RecordError(f"{path}: no {name} row with min and max")
        limits[name] = (float(rows[name]["min"]), float(rows[name]["max"]), rows[name]["unit"])
    corners = {}
    for corner in data.get("corner", []):
        corners[corner["name"]] = {"supply": float(corner["vdd"]), "vref": float(corner["params"]["vref"]),
                                   "temp": corner["temp"], "process": corner["process"]}
    return limits, corners


# -----------------------------------------------------------------------------
# Parameter spreads and draws
# -----------------------------------------------------------------------------

def corner_spreads(spec, corner, parameters):
    """Sigma of every drawn parameter at a corner, from the block runs.

    The offset bench refers its offset to the field at 10 mV/mT, so it
    maps to S2 through the preamplifier's gain. The DAC steps and the stage
    current give relative spreads. The plate current takes one stage's
    spread, which overstates it where the five sources mismatch on their
    own. The Hall gain takes what the trim samples' sensitivity spread
    leaves over the plate current's."""
    offset = spread(sample_values(os.path.join(spec, "offset"), corner, "run.log", "untrimmed_mt"))
    ofs_step = spread(sample_values(os.path.join(spec, "ofsdac"), corner, "post.log", "step_mt"))
    bias_step = spread(sample_values(os.path.join(spec, "biasdac"), corner, "post.log", "step_pct"))
    stage = spread(sample_values(os.path.join(spec, "biasdac"), corner, "post.log", "stage_ua"))
    sens = spread(sample_values(os.path.join(spec, "trim"), corner, "command.log", "sens_untrimmed_mv_per_mt"))
    for name, (mean, _, _) in {"ofsdac step_mt": ofs_step, "biasdac step_pct": bias_step,
                               "biasdac stage_ua": stage, "trim sens_untrimmed": sens}.items():
        if not mean > 0:
            raise RecordError(f"{corner}: mean {name} {mean:g} is not positive")

    current_relative = stage[1] / stage[0]
    sens_relative = sens[1] / sens[0]
    gain_relative = math.sqrt(max(0.0, sens_relative ** 2 - current_relative ** 2))
    volts_per_mt = 1e-3 * runner.SENSITIVITY_MV_PER_MT / parameters["preamp_gain"]
    sigmas = {
        "offset_v":           offset[1] * volts_per_mt,
        "ofs_step_v":         parameters["ofs_step_v"] * ofs_step[1] / ofs_step[0],
        "bias_step":          parameters["bias_step"] * bias_step[1] / bias_step[0],
        "plate_current_a":    parameters["plate_current_a"] * current_relative,
        "hall_gain_v_per_at": parameters["hall_gain_v_per_at"] * gain_relative,
    }
    sources = {
        "offset_v":           ("offset", "untrimmed_mt", offset),
        "ofs_step_v":         ("ofsdac", "step_mt", ofs_step),
        "bias_step":          ("biasdac", "step_pct", bias_step),
        "plate_current_a":    ("biasdac", "stage_ua", stage),
        "hall_gain_v_per_at": ("trim", "sens_untrimmed_mv_per_mt", sens),
    }
    return sigmas, sources


def draws(parameters, sigmas, count, seed):
    """count parameter sets with the drawn names moved by Gaussians."""
    if count < 1:
        raise RecordError(f"draw count {count} is not positive")
    generator = np.random.default_rng(seed)
    normal = generator.standard_normal((count, len(DRAWN)))
    sets = []
    for row in normal:
        drawn = dict(parameters)
        for name, z in zip(DRAWN, row):
            drawn[name] = parameters[name] + sigmas[name] * float(z)
        sets.append(drawn)
    return sets


def corner_seed(corner):
    return [SEED, CORNERS.index(corner)]


# -----------------------------------------------------------------------------
# Trim of one draw
# -----------------------------------------------------------------------------

def trim_draw(job):
    """Trim and verify one draw on model readings. Any error is the draw's
    failure, kept with its message."""
    corner, number, parameters, vref, supply, workdir, make_source = job
    result = {"corner": corner, "draw": number, "bias": None, "ofs": None,
              "sens_mv_per_mt": math.nan, "offset_mt": math.nan, "error": None}
    try:
        source = make_source(parameters, workdir)
        codes = procedure.trim(source.read, vref, supply)
        result["bias"], result["ofs"] = codes.bias, codes.ofs
        zero, sens = procedure.verify(source.read, codes.bias, codes.ofs, supply)
        result["sens_mv_per_mt"] = float(sens)
        result["offset_mt"] = 1000 * (zero - vref) / procedure.TARGET_MV_PER_MT
    except Exception as error:  # a draw that cannot trim is a listed failure
        result["error"] = f"{type(error).__name__}: {error}"
    finally:
        shutil.rmtree(workdir, ignore_errors=True)
    return result


def model_source(parameters, workdir):
    return runner.ModelReadings(parameters, workdir)


def judge(result, limits):
    """Reasons a trimmed draw fails, empty when it passes."""
    if result["error"]:
        return [result["error"]]
    reasons = []
    low, high, unit = limits["sensitivity"]
    if not low <= result["sens_mv_per_mt"] <= high:
        reasons.append(f"sensitivity outside {low:g} to {high:g} {unit}")
    low, high, unit = limits["offset_27c"]
    if not low <= result["offset_mt"] <= high:
        reasons.append(f"offset outside {low:g} to {high:g} {unit}")
    return reasons


def run_trims(jobs, workers=WORKERS):
    if workers == 1:
        return [trim_draw(job) for job in jobs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(trim_draw, jobs, chunksize=8))


def summary(values):
    values = np.asarray([value for value in values if value is not None and math.isfinite(value)])
    if values.size == 0:
        return None
    sigma = float(values.std(ddof=1)) if values.size > 1 else math.nan
    return float(values.min()), float(values.mean()), float(values.max()), sigma


# -----------------------------------------------------------------------------
# Linearity and ripple on the model
# -----------------------------------------------------------------------------

def transfer(model, fields):
    """OUT at each field, both held phases averaged, at the default codes."""
    phases = [[model.average(float(field), procedure.BIAS_DEFAULT, procedure.OFS_ZERO, clock,
                             model.settle, 1) for field in fields] for clock in ("high", "low")]
    return (np.array(phases[0]) + np.array(phases[1])) / 2


def deviation_pct(fields, out):
    """Distance from the least-squares line in percent of its span, with
    the same line as measure.nonlinearity_pct."""
    slope, offset = np.polyfit(fields, out, 1)
    return 100 * (out - (slope * fields + offset)) / abs(slope * (fields.max() - fields.min()))


def linearity(parameters, workdir):
    model = runner.Model(parameters, workdir)
    widest = max(SPANS_MT)
    fields = np.linspace(-widest, widest, int(round(2 * widest / FIELD_STEP_MT)) + 1)
    out = transfer(model, fields)
    result = {"fields": fields, "out": out, "deviation_pct": deviation_pct(fields, out)}
    for span in SPANS_MT:
        inside = np.abs(fields) <= span + 1e-9
        result[span] = measure.nonlinearity_pct(fields[inside], out[inside])
    return result


def amplitude_spectrum(values, step):
    """Single-sided amplitude of a record of whole periods, mean removed."""
    values = np.asarray(values, dtype=float)
    if values.size < 16:
        raise RecordError("too few samples for a spectrum")
    amplitude = 2 * np.abs(np.fft.rfft(values - values.mean())) / values.size
    return np.fft.rfftfreq(values.size, step), amplitude


def harmonic_amplitudes(frequency, amplitude, fundamental=CHOPPING_HZ, count=HARMONICS):
    """Amplitude at each harmonic, which must fall on a bin of its own."""
    found = []
    resolution = frequency[1] - frequency[0]
    for order in range(1, count + 1):
        index = int(round(order * fundamental / resolution))
        if index >= frequency.size or abs(frequency[index] - order * fundamental) > 1e-6 * fundamental:
            raise RecordError(f"harmonic {order} does not fall on a bin of the spectrum")
        found.append(float(amplitude[index]))
    return found


def model_ripple(parameters, workdir):
    model = runner.Model(parameters, workdir)
    start = model.settle
    length = RIPPLE_PERIODS * runner.PERIOD
    t, out = model.ramp(0.0, 0.0, 0.0, 0.0, start, start + length + 2 * model.dt)
    inside = (t >= start) & (t < start + length)
    samples = int(round(length / model.dt))
    if inside.sum() != samples:
        raise RecordError(f"model ripple record holds {inside.sum()} samples, expected {samples}")
    steps = np.diff(t[inside])
    if np.max(np.abs(steps - model.dt)) > 1e-3 * model.dt:
        raise RecordError("model ripple record is not evenly sampled")
    frequency, amplitude = amplitude_spectrum(out[inside], model.dt)
    pp = float(out[inside].max() - out[inside].min())
    return {"frequency": frequency, "amplitude": amplitude, "pp_mt": pp * 1e3 / runner.SENSITIVITY_MV_PER_MT,
            "harmonics": harmonic_amplitudes(frequency, amplitude)}


def transistor_ripple(path):
    """OUT of the model bench's func run over six whole periods at -10 mT,
    resampled evenly from ngspice's own steps."""
    table = measure.read_table(path, ["out"])
    start, stop = TRANSISTOR_WINDOW
    if not (table["x"][0] <= start and stop <= table["x"][-1]):
        raise RecordError(f"{path}: window {start:g} to {stop:g} s outside the record")
    samples = int(round((stop - start) / TRANSISTOR_STEP))
    grid = start + TRANSISTOR_STEP * np.arange(samples)
    out = np.interp(grid, table["x"], table["out"])
    frequency, amplitude = amplitude_spectrum(out, TRANSISTOR_STEP)
    pp = measure.peak_to_peak(table["x"], table["out"], start, stop)
    return {"frequency": frequency, "amplitude": amplitude, "pp_mt": pp * 1e3 / runner.SENSITIVITY_MV_PER_MT,
            "harmonics": harmonic_amplitudes(frequency, amplitude)}


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def relative(path):
    """A run folder as the project names it, from build/ on, wherever the
    clone that made it lies."""
    path = os.path.abspath(path)
    if path.startswith(ROOT + os.sep):
        return os.path.relpath(path, ROOT)
    marker = os.sep + "build" + os.sep
    return path[path.index(marker) + 1:] if marker in path else path


def run_labels(spec, model_folder, commit):
    """How the tables name the block runs and the model bench's run, and
    the view of each bench the spreads come from."""
    try:
        run = runs.open_run(spec, "riesh", commit)
        views = {bench: run.bench_view(bench) for bench in ("offset", "ofsdac", "biasdac", "trim")}
        cells = runs.extracted_cells(model_folder)
    except runs.RunError as error:
        raise RecordError(f"cannot name the run of {spec}: {error}") from None
    blocks = f"{run.label} ({relative(spec)})"
    model_view = (" and ".join(runs.CELL_NAMES.get(cell, cell) for cell in cells)
                  + " extracted, other blocks schematic") if cells else "schematic"
    if os.path.abspath(model_folder) == os.path.join(os.path.abspath(spec), "model"):
        return blocks, blocks, model_view, views
    return blocks, f"model bench run in {relative(model_folder)}", model_view, views


def load(spec, model_folder):
    limits, corner_table = read_limits()
    corners = {}
    for corner in CORNERS:
        if corner not in corner_table:
            raise RecordError(f"{LIMITS}: no corner {corner}")
        folder = os.path.join(model_folder, corner)
        try:
            parameters = runner.read_parameters(os.path.join(folder, "model.params"))
        except runner.ModelError as error:
            raise RecordError(str(error)) from None
        conditions = corner_table[corner]
        if abs(parameters["vref"] - conditions["vref"]) > 1e-9:
            raise RecordError(f"{corner}: model.params holds vref {parameters['vref']:g} V, "
                              f"the corner {conditions['vref']:g} V")
        sigmas, sources = corner_spreads(spec, corner, parameters)
        corners[corner] = {"parameters": parameters, "sigmas": sigmas, "sources": sources,
                           "conditions": conditions,
                           "func": transistor_ripple(os.path.join(folder, "func", "func.txt"))}
    return limits, corners


def trim_record(corners, limits, count=DRAWS, workers=WORKERS, source=model_source, work=WORK):
    jobs = []
    for corner, data in corners.items():
        sets = draws(data["parameters"], data["sigmas"], count, corner_seed(corner))
        conditions = data["conditions"]
        for number, parameters in enumerate(sets, 1):
            jobs.append((corner, number, parameters, conditions["vref"], conditions["supply"],
                         os.path.join(work, "trim", f"{corner}_{number:03d}"), source))
    results = run_trims(jobs, workers)
    for result in results:
        result["reasons"] = judge(result, limits)
    return results


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def stats_text(values, digits):
    found = summary(values)
    if found is None:
        return "none"
    low, mean, high, sigma = found
    return f"{low:.{digits}f} / {mean:.{digits}f} / {high:.{digits}f} / {sigma:.{digits}f}"


SPREAD_UNITS = {
    "offset_v":           ("uV", 1e6, 1),
    "ofs_step_v":         ("mV", 1e3, 4),
    "bias_step":          ("%", 1e2, 4),
    "plate_current_a":    ("mA", 1e3, 4),
    "hall_gain_v_per_at": ("V/(A T)", 1.0, 2),
}


def spread_rows(corners, views):
    rows = []
    for name in DRAWN:
        unit, scale, digits = SPREAD_UNITS[name]
        cells = [f"{name} ({unit})"]
        for corner in CORNERS:
            data = corners[corner]
            cells.append(f"{scale * data['parameters'][name]:.{digits}f} +- {scale * data['sigmas'][name]:.{digits}f}")
        bench, figure, _ = corners[CORNERS[0]]["sources"][name]
        counts = sorted({corners[corner]["sources"][name][2][2] for corner in CORNERS})
        cells.append(f"{bench} {figure}, {' or '.join(str(count) for count in counts)} samples, {views[bench]}")
        rows.append(cells)
    return rows


def trim_rows(results, limits):
    rows = []
    for corner in CORNERS:
        mine = [result for result in results if result["corner"] == corner]
        failures = sum(1 for result in mine if result["reasons"])
        errors = sum(1 for result in mine if result["error"])
        rows.append([corner, str(len(mine)),
                     stats_text([result["bias"] for result in mine], 1),
                     stats_text([result["ofs"] for result in mine], 1),
                     stats_text([result["sens_mv_per_mt"] for result in mine], 3),
                     stats_text([result["offset_mt"] for result in mine], 3),
                     f"{failures} ({errors} errors)"])
    return rows


def failure_rows(results):
    rows = []
    for result in results:
        if not result["reasons"]:
            continue
        codes = "none" if result["bias"] is None else f"{result['bias']}, {result['ofs']}"
        figures = ("none" if not math.isfinite(result["sens_mv_per_mt"])
                   else f"{result['sens_mv_per_mt']:.3f} mV/mT, {result['offset_mt']:.3f} mT")
        rows.append([str(result["draw"]), result["corner"], codes, figures, "; ".join(result["reasons"])])
    return rows


def linearity_rows(lines, parameters):
    rows = []
    for corner in CORNERS:
        rows.append([corner] + [f"{lines[corner][span]:.3g}" for span in SPANS_MT]
                    + [f"{parameters[corner]['cubic_per_v2']:.4g}"])
    return rows


def ripple_rows(ripples):
    rows = []
    for corner, (model, transistors) in ripples.items():
        for name, data in (("model", model), ("transistors", transistors)):
            rows.append([corner, name, f"{data['pp_mt']:.3f}"]
                        + [f"{1e3 * value:.4f}" for value in data["harmonics"]])
    return rows


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_trim(results, limits, label, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for axis, key, name in ((left, "sens_mv_per_mt", "sensitivity"), (right, "offset_mt", "offset_27c")):
        values = [[result[key] for result in results if result["corner"] == corner
                   and math.isfinite(result[key])] for corner in CORNERS]
        low, high, unit = limits[name]
        everything = np.concatenate([np.asarray(value) for value in values] + [np.array([low, high])])
        margin = 0.1 * (everything.max() - everything.min())
        bins = np.linspace(everything.min() - margin, everything.max() + margin, 41)
        for index, corner in enumerate(CORNERS):
            axis.hist(values[index], bins=bins, histtype="step", color=f"C{index}", label=corner)
        for limit in (low, high):
            axis.axvline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.set_xlabel(f"trimmed {'sensitivity' if key.startswith('sens') else 'offset'} ({unit})")
        axis.set_ylabel("draws")
    left.legend(fontsize=7)
    figure.suptitle(f"Trim of {DRAWS} model draws a corner, limits dashed\n"
                    f"model/records.py, model figures, spreads from {label}", fontsize=7)
    finish(plt, figure, path)


def draw_linearity(lines, label, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        axis.plot(lines[corner]["fields"], lines[corner]["deviation_pct"], marker=".", color=f"C{index}",
                  label=f"{corner}, {lines[corner][max(SPANS_MT)]:.2g} %")
    axis.axhline(0.0, color="k", linewidth=0.5)
    axis.set_xlabel("field (mT)")
    axis.set_ylabel("deviation from line (% of span)")
    axis.legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Static transfer of the model over +-{max(SPANS_MT):g} mT, both phases averaged\n"
                    f"model/records.py, model figures, {label}", fontsize=7)
    finish(plt, figure, path)


def draw_ripple(ripples, label, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(ripples), figsize=SIZE, squeeze=False, sharey=True)
    for axis, (corner, (model, transistors)) in zip(axes[0], ripples.items()):
        for name, data, colour in (("transistors", transistors, "C1"), ("model", model, "C0")):
            shown = (data["frequency"] > 0) & (data["frequency"] <= SPECTRUM_TOP_HZ)
            axis.semilogy(data["frequency"][shown] / 1e6, 1e3 * data["amplitude"][shown],
                          color=colour, marker=".", linewidth=0.7, label=name)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylim(bottom=1e-4)
    axes[0][0].set_ylabel("amplitude at OUT (mV)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Spectrum of OUT, model at zero field beside the transistors at -10 mT\n"
                    f"model/records.py, model figures, {label}", fontsize=7)
    finish(plt, figure, path)


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def paragraph(*sentences, indent=""):
    return textwrap.fill(" ".join(sentences), 76, initial_indent=indent, subsequent_indent=indent).split("\n")


def document(blocks, model_label, model_view, views, corners, limits, results, lines, ripples, seconds):
    sens_low, sens_high, sens_unit = limits["sensitivity"]
    offset_low, offset_high, offset_unit = limits["offset_27c"]
    failures = failure_rows(results)
    others = [corner for corner in ripples if corner != "tt"]
    source = f"Generated by model/records.py from the {blocks}, figures from the model."
    model_source = f"Generated by model/records.py from the {model_label}, figures from the model."
    text = [
        ".. ----------------------------------------------------------------------------",
        ".. records.rst : trim, linearity and ripple records on the model",
        ".. ----------------------------------------------------------------------------",
        ".. Generated by model/records.py (make records); do not edit.",
        "",
        "===================",
        "RIESH model records",
        "===================",
        "",
    ]
    text += paragraph(
        "The three records below were generated by model/records.py, and every figure in them comes",
        "from the real-number model in Icarus unless it is marked as the transistors'.",
        f"The model's parameters at each corner are the model.params of the {model_label}",
        f"({model_view}).",
        f"The parameter spreads come from the mismatch samples of the {blocks}.",
        f"The records took {seconds / 60:.1f} minutes on {WORKERS} processes.")
    text += ["", "1. Trim over parameter draws", "============================", ""]
    text += paragraph(
        f"At each corner {DRAWS} parameter sets were drawn around the corner's model.params with a",
        f"fixed seed ({SEED}), each drawn parameter from a Gaussian whose sigma comes from the block runs.",
        "The trim procedure then ran on model readings of every draw, and the offset at zero field",
        "and the sensitivity were verified at the final codes.",
        "The trim and its check both run at the corner's own parameters, because the model holds",
        "no temperature or supply dependence.",
        "The record therefore judges the procedure against the parameter spreads, not the 27 C trim",
        "against the corner.")
    text += [""]
    text += paragraph(
        "The nominal values and sigmas drawn are listed below.",
        "The offset bench refers its offset to the field at 10 mV/mT, which maps to S2 through the",
        "preamplifier's gain.",
        "The plate current takes the spread of one stage source, and the Hall gain takes the part of",
        "the trim samples' untrimmed sensitivity spread that the plate current does not explain.",
        "Six trim samples give that sigma only to within about a third.",
        source)
    text += [""]
    text += list_table(["Parameter"] + CORNERS + ["Sigma from"], spread_rows(corners, views))
    text += [""]
    text += paragraph(
        "The trimmed figures of the draws are summarized in the table below as minimum / mean /",
        "maximum / sigma.",
        f"A draw fails when its sensitivity is outside {sens_low:g} to {sens_high:g} {sens_unit}",
        "(the specification's sensitivity row), when its offset is outside",
        f"{offset_low:g} to {offset_high:g} {offset_unit} (the specification's offset_27c row),",
        "or when its trim or check raises an error.",
        "The offset is referred to the field at 10 mV/mT, as the offset_27c row takes it.",
        source)
    text += [""]
    text += list_table(["Corner", "Draws", "BIAS code", "OFS code", f"Sensitivity ({sens_unit})",
                        f"Offset ({offset_unit})", "Failures"], trim_rows(results, limits))
    text += [""]
    if failures:
        text += ["The failing draws are listed below with their codes and figures.", ""]
        text += list_table(["Draw", "Corner", "BIAS, OFS", "Sensitivity, offset", "Reason"], failures)
    else:
        text += ["No draw fails at any corner, so no failure is listed."]
    text += ["", ".. figure:: records_trim.png", ""]
    text += paragraph("Trimmed sensitivity and offset of every draw at each corner, with the",
                      "specification's limits dashed.", source, indent="   ")
    text += ["", "2. Linearity", "============", ""]
    text += paragraph(
        f"The model's static transfer was taken over +-{max(SPANS_MT):g} mT in {FIELD_STEP_MT:g} mT",
        "steps at the default codes, with each phase held and the two phases averaged.",
        "The nonlinearity is the largest deviation from the least-squares line in percent of the",
        "line's span, as the nonlinearity row defines it.",
        f"The +-{min(SPANS_MT):g} mT column is the sweep of the model_nonlinearity row.",
        "The only nonlinear term of the model is the cubic on the preamplifier's output, which the",
        "model bench fits to the plate's held transfer over +-20 mT passed through the DC transfer of",
        "the chain from S2 to OUT, both block runs on the transistors, so the +-40 mT figure",
        "extends that cubic and holds no other curvature of the channel.",
        model_source)
    text += [""]
    text += list_table(["Corner"] + [f"+-{span:g} mT (%)" for span in SPANS_MT] + ["cubic_per_v2 (1/V2)"],
                       linearity_rows(lines, {corner: corners[corner]["parameters"] for corner in CORNERS}))
    text += ["", ".. figure:: records_linearity.png", ""]
    text += paragraph(f"Deviation of the model's transfer from its straight line over +-{max(SPANS_MT):g} mT",
                      "at every corner.", model_source, indent="   ")
    text += ["", "3. Ripple spectrum", "==================", ""]
    text += paragraph(
        f"The model's OUT was recorded at zero field over {RIPPLE_PERIODS} chopping periods after",
        "settling, with the choppers running at the default codes.",
        "Beside it is the transistors' OUT from the model bench's own func run at the same corner,",
        f"over the six whole periods from {TRANSISTOR_WINDOW[0] * 1e6:g} to {TRANSISTOR_WINDOW[1] * 1e6:g} us",
        f"at -10 mT, resampled evenly at {TRANSISTOR_STEP * 1e9:g} ns.",
        (f"The corners are tt and {others[0]}, the corner with the largest ripple on the transistors."
         if others else "The corner is tt, which has the largest ripple on the transistors."))
    text += [""]
    text += paragraph(
        "The channel's ripple is mostly the edges' second harmonic at 8 MHz.",
        "The model holds only a square wave at 4 MHz and its odd harmonics, because the model bench",
        "sets the square wave's amplitude to match the peak-to-peak at OUT.",
        "The peak-to-peak ripple therefore agrees and the spectrum does not.",
        "The peak-to-peak ripple (referred to the field at 10 mV/mT) and the first harmonics are",
        "listed below.",
        f"Generated by model/records.py from the {model_label}, model figures beside that run's",
        "func run on the transistors.")
    text += [""]
    text += list_table(["Corner", "Source", "Peak-to-peak (mT)"]
                       + [f"{order * CHOPPING_HZ / 1e6:g} MHz (mV)" for order in range(1, HARMONICS + 1)],
                       ripple_rows(ripples))
    text += ["", ".. figure:: records_ripple.png", ""]
    text += paragraph(f"Amplitude spectrum of OUT up to {SPECTRUM_TOP_HZ / 1e6:g} MHz, the model's and the",
                      "transistors'.", model_source, indent="   ")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="model records from a sign-off run")
    parser.add_argument("spec", nargs="?", default=runs.DEFAULT_SPEC)
    parser.add_argument("--model", help="model bench folder, if not SPEC/model")
    parser.add_argument("--commit", help="commit of the make test run, if not the newest "
                                         "commit that holds its inputs")
    parser.add_argument("--out", default=DOC)
    args = parser.parse_args(argv)
    spec = os.path.abspath(args.spec)
    model_folder = os.path.abspath(args.model) if args.model else os.path.join(spec, "model")
    began = time.time()
    try:
        blocks, model_label, model_view, views = run_labels(spec, model_folder, args.commit)
        limits, corners = load(spec, model_folder)

        results = trim_record(corners, limits)
        lines = {corner: linearity(corners[corner]["parameters"], os.path.join(WORK, "linearity", corner))
                 for corner in CORNERS}
        worst = max(CORNERS, key=lambda corner: corners[corner]["func"]["pp_mt"])
        ripples = {corner: (model_ripple(corners[corner]["parameters"], os.path.join(WORK, "ripple", corner)),
                            corners[corner]["func"]) for corner in dict.fromkeys(["tt", worst])}
    except (RecordError, runner.ModelError, measure.MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    # the pictures name the runs without their folders, which the captions give
    draw_trim(results, limits, blocks.split(" (")[0], os.path.join(args.out, "records_trim.png"))
    draw_linearity(lines, model_label.split(" (")[0], os.path.join(args.out, "records_linearity.png"))
    draw_ripple(ripples, model_label.split(" (")[0], os.path.join(args.out, "records_ripple.png"))
    text = document(blocks, model_label, model_view, views, corners, limits, results, lines, ripples,
                    time.time() - began)
    with open(os.path.join(args.out, "records.rst"), "w") as handle:
        handle.write(text)
    failed = sum(1 for result in results if result["reasons"])
    print(f"records: {len(results)} draws, {failed} failures, {(time.time() - began) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
