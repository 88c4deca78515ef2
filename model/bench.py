# -----------------------------------------------------------------------------
# bench.py : model parameters from block runs, model against transistors
# -----------------------------------------------------------------------------
"""Command bench behind the model rows.

At the corner it runs five decks on the transistors: hall (held phases,
Hall gain, plate current and its code step), chopped (switching loss at S2
and the ripple at OUT), section (preamplifier gain and
offset, offset step, and the S2-to-OUT response for f0 and Q), dc (the
cubic term) and func (the sensitivity that the model must match, and a
20 mT step for the settling beside the model's). It writes
the model's parameters to model.params in its folder, runs the model in
Icarus and prints the model's figures beside the transistors'.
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

CHOP_HZ = 4e6
TIME_STEP = 2.5e-9
SENSITIVITY_MV_PER_MT = 10.0
FUNC_STEP_TIME = 8e-6
UNIT_RIPPLE = 0.1

# chopped run: -10 mT until 3.5 us, +10 mT from 3.6 us
NEGATIVE_WINDOW = (2.5e-6, 3.5e-6)
POSITIVE_WINDOW = (6.0e-6, 7.0e-6)
RIPPLE_WINDOW = (2.0e-6, 3.5e-6)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def compose(deck, header, netlist, extra=None):
    """A bench deck with the corner's header and the cells' netlist in place
    of its own circuit includes. extra maps a line of the deck to the lines
    that follow it."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\.include\s+\.\./circuits/", line):
            if line.split()[1].endswith("riesh.spice"):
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

def hall_parameters(values):
    slope = (values["slope_a_v_per_t"] + values["slope_b_v_per_t"]) / 2
    plate = (values["plate_a_a"] + values["plate_b_a"]) / 2
    if slope <= 0 or plate <= 0:
        raise BenchError(f"hall: slope {slope:g} V/T and plate current {plate:g} A must be positive")
    return {
        "held_slope_v_per_t": slope,
        "hall_gain_v_per_at": slope / plate,
        "plate_current_a": plate,
        "bias_step": (values["plate_code31_a"] - values["plate_code0_a"]) / (31 * plate),
        "s2_offset_v": (values["offset_a_v"] + values["offset_b_v"]) / 2,
    }


def chopped_parameters(table, held_slope):
    t = table["x"]
    hall = table["s2"] - table["vref"]
    negative = measure.window_average(t, hall, *NEGATIVE_WINDOW)
    positive = measure.window_average(t, hall, *POSITIVE_WINDOW)
    slope = (positive - negative) / 20e-3
    if held_slope <= 0:
        raise BenchError("held slope must be positive")
    pout = table["pout"] - table["vref"]
    fundamental = measure.fundamental(t, pout, *RIPPLE_WINDOW, CHOP_HZ)
    ripple = measure.peak_to_peak(t, table["out"], *RIPPLE_WINDOW)
    return {
        "chopped_slope_v_per_t": slope,
        "switch_loss": 1 - slope / held_slope,
        "pout_fundamental_v": fundamental,
        "channel_ripple_mt_pp": ripple * 1e3 / SENSITIVITY_MV_PER_MT,
    }


def cubic_parameters(field_mt, out):
    """Cubic coefficient on the preamplifier's signal from the averaged DC
    transfer, and the transfer's own nonlinearity."""
    coefficients = np.polyfit(field_mt, out, 3)
    cubic, linear = coefficients[0], coefficients[2]
    if linear <= 0:
        raise BenchError("dc: the transfer does not rise with the field")
    return {
        "cubic_per_v2": float(cubic / linear ** 3),
        "channel_nonlinearity_pct": measure.nonlinearity_pct(field_mt, out),
    }


def model_parameters(hall, chopped, section, cubic, vref):
    gain = section["gain"]
    return {
        "hall_gain_v_per_at": hall["hall_gain_v_per_at"],
        "switch_loss": chopped["switch_loss"],
        "plate_current_a": hall["plate_current_a"],
        "bias_step": hall["bias_step"],
        "offset_v": hall["s2_offset_v"] + 1e-3 * section["pout_offset_mv"] / gain,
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
    unit_pp = runner.figures(unit, workdir)["ripple_mt_pp"]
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
    _, output = simulate("hall", compose("hall.sp", header, netlist), directory)
    hall = hall_parameters(printed(output, [
        "slope_a_v_per_t", "offset_a_v", "plate_a_a", "slope_b_v_per_t", "offset_b_v",
        "plate_b_a", "plate_code0_a", "plate_code31_a"], "hall"))

    folder, _ = simulate("chopped", compose("chopped.sp", header, netlist), directory)
    table = measure.read_table(os.path.join(folder, "chopped.txt"),
                               ["s2", "vref", "pout", "out", "clk"])
    chopped = chopped_parameters(table, hall["held_slope_v_per_t"])

    folder, output = simulate("section", compose("section.sp", header, netlist), directory)
    section = printed(output, ["gain", "pout_offset_mv", "ofs_step_mv"], "section")
    section.update(measure.figures_section(folder))

    folder, _ = simulate("dc", compose("dc.sp", header, netlist), directory)
    phase_a = measure.read_table(os.path.join(folder, "dc_a.txt"), ["out"])
    phase_b = measure.read_table(os.path.join(folder, "dc_b.txt"), ["out"])
    cubic = cubic_parameters(1e3 * phase_a["x"], (phase_a["out"] + phase_b["out"]) / 2)

    folder, output = simulate("func", compose("func.sp", header, netlist,
                                              {"run": ["wrdata func.txt v(out)"]}), directory)
    channel_sens = printed(output, ["sens_mv_per_mt"], "func")["sens_mv_per_mt"]
    func = measure.read_table(os.path.join(folder, "func.txt"), ["out"])
    channel_settle = measure.settle_time(func["x"], func["out"], step_time=FUNC_STEP_TIME)

    parameters = model_parameters(hall, chopped, section, cubic, vref)
    parameters["ripple_v"] = ripple_amplitude(parameters, chopped["channel_ripple_mt_pp"],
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
        "channel_ripple_mt_pp": chopped["channel_ripple_mt_pp"],
        "channel_nonlinearity_pct": cubic["channel_nonlinearity_pct"],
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
        "pout_fundamental_mv": 1e3 * chopped["pout_fundamental_v"],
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
