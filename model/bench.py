# -----------------------------------------------------------------------------
# bench.py : model parameters from block runs, model against transistors
# -----------------------------------------------------------------------------
"""Command bench behind the model rows.

Every parameter that sets the model's sensitivity comes from decks of the
leaf cells, never from riesh. The plate deck wires the bias loop from
biasgen, biasdac, chopdrv, stages, ota and loopcomp on the plate, with the
preamplifier on S2 as its load: the held phases give the plate current, its
code step, the Hall gain (held slope over plate current), the offset at S2
and the plate's curvature, and a short chopped run gives the switching
loss. The section deck gives the preamplifier's gain and offset, the offset
step, f0 and Q, and the chain's DC transfer, which with the plate's sets the
cubic term. The func deck holds the whole channel and is the transistor
side that the model is compared with.

The ripple amplitude is the one parameter taken from the whole channel: it
is scaled so that the model's peak-to-peak ripple at OUT equals the func
run's at -10 mT. The edges reach OUT through the bias paths of the whole
channel as well as through S2: the channel's own ripple at S2 passed
through the section's response gave about half of its ripple at OUT at tt.
The ripple has no mean, so it leaves the sensitivity alone.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
from model import runner  # noqa: E402

TIME_STEP = 2.5e-9
SENSITIVITY_MV_PER_MT = 10.0
UNIT_RIPPLE = 0.1

# plate deck: held sweep fields, and a chopped run at -10 and at +10 mT,
# each from its operating point, averaged over three periods after settling
HELD_FIELDS_MT = (-20.0, -10.0, 0.0, 10.0, 20.0)
CHOPPED_WINDOW = (0.75e-6, 1.5e-6)

# func deck: +10 mT from 8 us, six periods at -10 mT for the ripple
FUNC_STEP_TIME = 8e-6
FUNC_RIPPLE_WINDOW = (6.0e-6, 7.5e-6)

# section deck: DC sweep of S2 for the chain's transfer
SECTION_SWEEP = ['dc vsig -5m 5m 1m', 'wrdata section_dc.txt v(out) v(vref)']
SECTION_SWEEP_AFTER = 'echo "pout_offset_mv = $&offset_mv"'


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def compose(deck, header, netlist, extra=None, channel=False):
    """A bench deck with the corner's header and the cells' netlist in place
    of its own circuit includes. extra maps a line of the deck to the lines
    that follow it. Only a channel deck may include riesh, so that no
    parameter comes from a run of the whole channel."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\.include\s+\.\./circuits/", line):
            if line.split()[1].endswith("riesh.spice"):
                if not channel:
                    raise BenchError(f"{deck} includes riesh, and a parameter deck must hold blocks only")
                body.append(f".include {ROOT}/circuits/riesh.spice")
            continue
        body.append(line.replace("$ROOT", ROOT))
        if extra and line.strip() in extra:
            body.extend(extra[line.strip()])
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def simulate(name, text, directory):
    """Run one deck in its own folder and return its folder and output."""
    folder = os.path.join(directory, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            capture_output=True, text=True, timeout=1200)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}")
    if re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise BenchError(f"{name}: ngspice reported an error, see {name}/run.log")
    return folder, result.stdout


def printed(output, names, deck):
    """The values that a deck echoed as name = number."""
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise BenchError(f"{deck}: no number for {name}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{deck}: {name} is not finite")
    return values


# -----------------------------------------------------------------------------
# Parameters from the block runs
# -----------------------------------------------------------------------------

def plate_parameters(phase_a, phase_b, codes):
    """Held-phase figures of the plate deck. phase_a and phase_b are its
    sweep tables (field in T, hall in V, plate in A), codes its printed
    plate currents at codes 0 and 31."""
    fields = phase_a["x"]
    for table in (phase_a, phase_b):
        swept = 1e3 * table["x"]
        if len(swept) != len(HELD_FIELDS_MT) or not np.allclose(swept, HELD_FIELDS_MT, atol=1e-6):
            raise BenchError(f"plate: the held sweep is not {HELD_FIELDS_MT} mT")
    low, zero, high = (HELD_FIELDS_MT.index(value) for value in (-10.0, 0.0, 10.0))
    hall = (phase_a["hall"] + phase_b["hall"]) / 2
    slope = (hall[high] - hall[low]) / (fields[high] - fields[low])
    plate = (phase_a["plate"][zero] + phase_b["plate"][zero]) / 2
    if slope <= 0 or plate <= 0:
        raise BenchError(f"plate: slope {slope:g} V/T and plate current {plate:g} A must be positive")
    step = (codes["plate_code31_a"] - codes["plate_code0_a"]) / (31 * plate)
    if step <= 0:
        raise BenchError(f"plate: the plate current falls with the code ({step:g} a code)")
    return {
        "held_slope_v_per_t": slope,
        "hall_gain_v_per_at": slope / plate,
        "plate_current_a": plate,
        "bias_step": step,
        "s2_offset_v": hall[zero],
        "field_mt": 1e3 * fields,
        "hall_v": hall,
    }


def chopped_parameters(negative, positive, held_slope):
    """Switching loss from the plate deck's chopped runs at -10 and +10 mT."""
    if held_slope <= 0:
        raise BenchError("held slope must be positive")
    averages = [measure.window_average(table["x"], table["s2"] - table["vref"], *CHOPPED_WINDOW)
                for table in (negative, positive)]
    slope = (averages[1] - averages[0]) / 20e-3
    if slope <= 0:
        raise BenchError(f"chopped slope {slope:g} V/T must be positive")
    return {"chopped_slope_v_per_t": slope, "switch_loss": 1 - slope / held_slope}


def cubic_parameters(field_mt, out):
    """Cubic coefficient on the preamplifier's signal from a static
    transfer, and the transfer's own nonlinearity."""
    coefficients = np.polyfit(field_mt, out, 3)
    cubic, linear = coefficients[0], coefficients[2]
    if linear <= 0:
        raise BenchError("the static transfer does not rise with the field")
    return {
        "cubic_per_v2": float(cubic / linear ** 3),
        "nonlinearity_pct": measure.nonlinearity_pct(field_mt, out),
    }


def composed_transfer(plate, chain):
    """OUT against the field from the plate's held transfer at S2 and a
    cubic fitted to the chain's DC transfer from S2 to OUT."""
    s2 = chain["x"]
    out = chain["out"] - chain["vref"]
    if np.min(s2) > np.min(plate["hall_v"]) or np.max(s2) < np.max(plate["hall_v"]):
        raise BenchError("section: the chain's sweep does not cover the plate's range at S2")
    return plate["field_mt"], np.polyval(np.polyfit(s2, out, 3), plate["hall_v"])


def channel_ripple_mt(table):
    """Peak-to-peak OUT of the func run at -10 mT, referred to the field."""
    if not (table["x"][0] <= FUNC_RIPPLE_WINDOW[0] and FUNC_RIPPLE_WINDOW[1] <= table["x"][-1]):
        raise BenchError("func: the ripple window lies outside the record")
    ripple = measure.peak_to_peak(table["x"], table["out"], *FUNC_RIPPLE_WINDOW)
    return ripple * 1e3 / SENSITIVITY_MV_PER_MT


def model_parameters(plate, chopped, section, cubic, vref):
    gain = section["gain"]
    return {
        "hall_gain_v_per_at": plate["hall_gain_v_per_at"],
        "switch_loss": chopped["switch_loss"],
        "plate_current_a": plate["plate_current_a"],
        "bias_step": plate["bias_step"],
        "offset_v": plate["s2_offset_v"] + 1e-3 * section["pout_offset_mv"] / gain,
        "preamp_gain": gain,
        "ofs_step_v": 1e-3 * section["ofs_step_mv"],
        "cubic_per_v2": cubic["cubic_per_v2"],
        "f0_hz": 1e3 * section["f0_khz"],
        "q": section["q"],
        "ripple_v": 0.0,
        "vref": vref,
        "time_step_s": TIME_STEP,
    }


def ripple_amplitude(parameters, channel_pp_mt, workdir):
    """Square-wave amplitude at the filter input that gives the channel's
    peak-to-peak ripple at OUT. The channel's ripple is mostly the edges'
    second harmonic, which a square wave at the chopping frequency does not
    hold, so the amplitude is scaled on the output and not taken from the
    fundamental at the preamplifier. The model is linear in it."""
    unit = dict(parameters, ripple_v=UNIT_RIPPLE)
    try:
        unit_pp = runner.ripple(runner.Model(unit, workdir))
    except measure.MeasureError as error:
        raise runner.ModelError(f"unit ripple: {error}") from None
    if not unit_pp > 0:
        raise BenchError(f"model ripple {unit_pp:g} mT for a {UNIT_RIPPLE:g} V square wave")
    return UNIT_RIPPLE * channel_pp_mt / unit_pp


def error_pct(model, transistors):
    if transistors == 0:
        raise BenchError("the transistors' sensitivity is zero")
    return 100 * (model - transistors) / transistors


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run(header, netlist, directory, vref):
    folder, output = simulate("plate", compose("plate.sp", header, netlist), directory)
    names = ["hall", "plate"]
    plate = plate_parameters(measure.read_table(os.path.join(folder, "plate_a.txt"), names),
                             measure.read_table(os.path.join(folder, "plate_b.txt"), names),
                             printed(output, ["plate_code0_a", "plate_code31_a"], "plate"))
    negative, positive = (measure.read_table(os.path.join(folder, f"plate_{field}.txt"), ["s2", "vref"])
                          for field in ("negative", "positive"))
    chopped = chopped_parameters(negative, positive, plate["held_slope_v_per_t"])

    folder, output = simulate("section", compose("section.sp", header, netlist,
                                                 {SECTION_SWEEP_AFTER: SECTION_SWEEP}), directory)
    section = printed(output, ["gain", "pout_offset_mv", "ofs_step_mv"], "section")
    section.update(measure.figures_section(folder))
    chain = measure.read_table(os.path.join(folder, "section_dc.txt"), ["out", "vref"])
    cubic = cubic_parameters(*composed_transfer(plate, chain))

    folder, output = simulate("func", compose("func.sp", header, netlist,
                                              {"run": ["wrdata func.txt v(out)"]}, channel=True), directory)
    channel_sens = printed(output, ["sens_mv_per_mt"], "func")["sens_mv_per_mt"]
    func = measure.read_table(os.path.join(folder, "func.txt"), ["out"])
    channel_settle = measure.settle_time(func["x"], func["out"], step_time=FUNC_STEP_TIME)
    channel_ripple = channel_ripple_mt(func)

    parameters = model_parameters(plate, chopped, section, cubic, vref)
    parameters["ripple_v"] = ripple_amplitude(parameters, channel_ripple,
                                              os.path.join(directory, "icarus_unit"))
    runner.check(parameters)
    runner.write_parameters(os.path.join(directory, "model.params"), parameters)
    model = runner.figures(parameters, os.path.join(directory, "icarus"))

    return {
        "sens_mv_per_mt": model["sens_mv_per_mt"],
        "sens_error_pct": error_pct(model["sens_mv_per_mt"], channel_sens),
        "bw_khz": model["bw_khz"],
        "settle_us": model["settle_us"],
        "ripple_mt_pp": model["ripple_mt_pp"],
        "nonlinearity_pct": model["nonlinearity_pct"],
        "channel_sens_mv_per_mt": channel_sens,
        "channel_section_bw_khz": section["bw_khz"],
        "channel_settle_us": channel_settle * 1e6,
        "channel_ripple_mt_pp": channel_ripple,
        "hall_gain_v_per_at": parameters["hall_gain_v_per_at"],
        "switch_loss_pct": 100 * parameters["switch_loss"],
        "plate_current_ma": 1e3 * parameters["plate_current_a"],
        "bias_step_pct": 100 * parameters["bias_step"],
        "offset_uv": 1e6 * parameters["offset_v"],
        "preamp_gain": parameters["preamp_gain"],
        "ofs_step_mv": 1e3 * parameters["ofs_step_v"],
        "cubic_per_v2": parameters["cubic_per_v2"],
        "f0_khz": section["f0_khz"],
        "q": section["q"],
        "ripple_mv": 1e3 * parameters["ripple_v"],
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad environment: {error}", file=sys.stderr)
        return 2
    try:
        figures = run(header, netlist, directory, vref)
    except (BenchError, measure.MeasureError, runner.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
