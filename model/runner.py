# -----------------------------------------------------------------------------
# runner.py : Icarus runs of the channel model and their figures
# -----------------------------------------------------------------------------
"""The model's figures and trim readings, measured with the functions that
the transistor benches use.

figures_tb is compiled once a parameter set, the parameters given as
top-level overrides, and each run is one vvp call with its stimulus and
codes as plusargs. A run prints rows of time and OUT and then "end"; any
other line, a missing end or a non-zero exit raises ModelError.
"""

import math
import numbers
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "riesh_model.sv"), os.path.join(ROOT, "model", "figures_tb.sv")]
TOP = "figures_tb"
TIMEOUT = 600

PERIOD = measure.CHOP_PERIOD
CHOPPING_HZ = 4.0e6
SENSITIVITY_MV_PER_MT = measure.SENSITIVITY_MV_PER_MT

# name: unit, low, high
PARAMETERS = {
    "hall_gain_v_per_at": ("V/(A T)", 50.0,    250.0),
    "switch_loss":        ("",        0.0,     0.2),
    "plate_current_a":    ("A",       0.5e-3,  5.0e-3),
    "bias_step":          ("",        1.0e-3,  0.05),
    "offset_v":           ("V",      -10.0e-3, 10.0e-3),
    "preamp_gain":        ("",        10.0,    200.0),
    "ofs_step_v":         ("V",       1.0e-3,  10.0e-3),
    "cubic_per_v2":       ("1/V2",   -1.0,     1.0),
    "f0_hz":              ("Hz",      1.0e5,   2.0e6),
    "q":                  ("",        0.3,     2.0),
    "ripple_v":           ("V",       0.0,     1.0),
    "vref":               ("V",       1.0,     2.5),
    "time_step_s":        ("s",       1.0e-11, 12.5e-9),
}

# section run lengths, in slowest time constants
SETTLE_TIME_CONSTANTS = 12

# trim readings, as the trim bench takes them
READING_SETTLE = 3.5e-6
READING_PERIODS = 6

# func bench: -10 mT, then +10 mT from 8 us
FUNC_FIELD_MT = 10.0
FUNC_EDGE = 8.0e-6
FUNC_RAMP = 0.1e-6
FUNC_WINDOWS = ((6.0e-6, 8.0e-6), (14.0e-6, 16.0e-6))

# step bench: 10 mT at 4 us, 12 us record
STEP_FIELD_MT = 10.0
STEP_EDGE = 4.0e-6
STEP_RAMP = 10.0e-9
STEP_STOP = 12.0e-6

# chop bench: zero field, last 8 periods of 5.5 us
CHOP_STOP = 5.5e-6
CHOP_PERIODS = 8

# dc bench: +-20 mT in 2 mT steps, each phase held
DC_FIELDS_MT = np.linspace(-20.0, 20.0, 21)

# bandwidth: 1 mT sines against the static gain, which stands for the ac
# bench's first point at 1 kHz
SINE_MT = 1.0
SINE_CYCLES = 2
REFERENCE_HZ = 1.0e3
SCAN_STEP = 10 ** 0.1
SCAN_POINTS = 40
BISECTIONS = 8


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def check(parameters):
    """Every parameter present, known, finite and in range; returns floats."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a dict")
    missing = sorted(set(PARAMETERS) - set(parameters))
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    checked = {}
    for name, (unit, low, high) in PARAMETERS.items():
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ModelError(f"{name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value!r} is not finite")
        if not low <= value <= high:
            raise ModelError(f"{name} = {value:g} {unit} is outside {low:g} to {high:g}")
        checked[name] = float(value)
    coarsest = 1.0 / (20.0 * max(checked["f0_hz"], CHOPPING_HZ))
    if checked["time_step_s"] > coarsest:
        raise ModelError(f"time_step_s = {checked['time_step_s']:g} s is coarser than {coarsest:g} s")
    return checked


def write_parameters(path, parameters):
    checked = check(parameters)
    width = max(len(name) for name in checked)
    with open(path, "w") as handle:
        for name, value in checked.items():
            handle.write(f"{name:<{width}} = {value!r}\n")


def read_parameters(path):
    """A file of `name = value` lines; blank lines and # comments are skipped."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such parameter file")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
            if not match:
                raise ModelError(f"{path}:{number}: not a `name = value` line")
            name, value = match.groups()
            if name in parameters:
                raise ModelError(f"{path}:{number}: {name} given twice")
            try:
                parameters[name] = float(value)
            except ValueError:
                raise ModelError(f"{path}:{number}: {value!r} is not a number") from None
    return check(parameters)


def slowest_time_constant(parameters):
    """Of the second-order section, for run lengths only."""
    w0 = 2 * math.pi * parameters["f0_hz"]
    q = parameters["q"]
    if q >= 0.5:
        return 2 * q / w0
    return 1 / (w0 * (1 / (2 * q) - math.sqrt(1 / (4 * q * q) - 1)))


def whole_periods(time):
    return PERIOD * math.ceil(time / PERIOD - 1e-9)


# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------

def compile_model(parameters, workdir):
    """figures_tb for these parameters, unchecked, so that a bad value
    reaches the model's own checks."""
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not installed")
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(workdir, TOP + ".vvp")
    overrides = [f"-P{TOP}.{name}={float(value)!r}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-s", TOP, "-o", image] + overrides + SOURCES
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"iverilog did not run: {error}") from None
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip() or not os.path.isfile(image):
        raise ModelError(f"iverilog failed (exit {result.returncode}): {(result.stdout + result.stderr).strip()[-400:]}")
    return image


def execute(image, plusargs):
    """One vvp run, output unparsed."""
    command = ["vvp", "-n", image] + [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run took longer than {TIMEOUT} s") from None


def parse(result):
    """Rows of a run as two arrays; anything but rows and a closing end fails."""
    if result.returncode != 0:
        raise ModelError(f"model run failed (exit {result.returncode}): {result.stdout.strip()[-400:]}")
    if result.stderr.strip():
        raise ModelError(f"model run wrote to stderr: {result.stderr.strip()[-400:]}")
    lines = result.stdout.splitlines()
    if not lines or lines[-1] != "end":
        raise ModelError("model run did not reach its end")
    rows = []
    for number, line in enumerate(lines[:-1], 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"model output line {number}: {line!r} is not a row") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"model output line {number}: {line!r} is not a row of two finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise ModelError("model run printed fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError("model run's time does not increase")
    return data[:, 0], data[:, 1]


def code(value, bits):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < 2 ** bits:
        raise ModelError(f"code {value!r} is not an integer of {bits} bits")
    return format(int(value), f"0{bits}b")


class Model:
    """figures_tb compiled for one checked parameter set."""

    def __init__(self, parameters, workdir):
        self.parameters = check(parameters)
        self.dt = self.parameters["time_step_s"]
        self.settle = whole_periods(SETTLE_TIME_CONSTANTS * slowest_time_constant(self.parameters))
        self.image = compile_model(self.parameters, workdir)
        write_parameters(os.path.join(workdir, "parameters.txt"), self.parameters)

    def ramp(self, field_mt, field_to_mt, edge, ramp, start, stop, clock="run", bias=16, ofs=32):
        return parse(execute(self.image, {
            "stimulus": "ramp", "clock": clock, "bias": code(bias, 5), "ofs": code(ofs, 6),
            "field_mt": field_mt, "field_to_mt": field_to_mt, "edge_s": edge, "ramp_s": ramp,
            "start_s": start, "stop_s": stop}))

    def sine(self, frequency, start, stop):
        return parse(execute(self.image, {
            "stimulus": "sine", "clock": "high", "bias": code(16, 5), "ofs": code(32, 6),
            "field_mt": 0.0, "amplitude_mt": SINE_MT, "frequency_hz": frequency,
            "start_s": start, "stop_s": stop}))

    def average(self, field_mt, bias, ofs, clock, settle, periods):
        """OUT averaged over whole periods after settle, at a constant field."""
        stop = settle + periods * PERIOD
        t, out = self.ramp(field_mt, field_mt, 0.0, 0.0, settle - PERIOD, stop + PERIOD, clock, bias, ofs)
        return measure.window_average(t, out, settle, stop)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def sensitivity(model):
    t, out = model.ramp(-FUNC_FIELD_MT, FUNC_FIELD_MT, FUNC_EDGE, FUNC_RAMP,
                        FUNC_WINDOWS[0][0] - PERIOD, FUNC_WINDOWS[1][1] + PERIOD)
    levels = []
    for start, stop in FUNC_WINDOWS:
        ends = np.arange(start + PERIOD, stop + 0.5 * PERIOD, PERIOD)
        levels.append(float(np.mean(measure.period_average(t, out, ends))))
    return 1e3 * (levels[1] - levels[0]) / (2 * FUNC_FIELD_MT)


def sine_gain(model, frequency):
    """Amplitude of OUT over whole cycles after settling, per mT."""
    start = model.settle
    stop = start + SINE_CYCLES / frequency
    t, out = model.sine(frequency, start, stop + 2 * model.dt)
    inside = (t >= start) & (t < stop)
    phase = 2 * math.pi * frequency * t[inside]
    basis = np.column_stack([np.ones(phase.size), np.sin(phase), np.cos(phase)])
    (_, sine, cosine), *_ = np.linalg.lstsq(basis, out[inside], rcond=None)
    return math.hypot(sine, cosine) / SINE_MT


def bandwidth(model):
    """First fall 3 dB below the static gain, from a scan up from f0/4 and
    a bisection in log f; f0 only places the scan. The level is
    measure.bandwidth's own, exactly 3 dB."""
    plus, minus = (model.average(field, 16, 32, "high", model.settle, 1) for field in (SINE_MT, -SINE_MT))
    reference = (plus - minus) / (2 * SINE_MT)
    level = reference * 10 ** (-3.0 / 20)

    low = model.parameters["f0_hz"] / 4
    gain_low = sine_gain(model, low)
    if gain_low < level:
        raise ModelError(f"response already 3 dB down at {low:g} Hz, where the scan starts")
    for _ in range(SCAN_POINTS):
        high = low * SCAN_STEP
        gain_high = sine_gain(model, high)
        if gain_high < level:
            break
        low, gain_low = high, gain_high
    else:
        raise ModelError(f"no fall through -3 dB up to {high:g} Hz")

    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        gain = sine_gain(model, middle)
        if gain < level:
            high, gain_high = middle, gain
        else:
            low, gain_low = middle, gain
    return measure.bandwidth(np.array([REFERENCE_HZ, low, high]), np.array([reference, gain_low, gain_high]))


def settling(model):
    # the bench's record, longer where the section needs it
    stop = max(STEP_STOP, STEP_EDGE + model.settle + 4 * PERIOD)
    t, out = model.ramp(0.0, STEP_FIELD_MT, STEP_EDGE, STEP_RAMP, STEP_EDGE - 5 * PERIOD, stop)
    return measure.settle_time(t, out, step_time=STEP_EDGE)


def ripple(model):
    # the bench's record, longer where the section's start-up needs it
    stop = max(CHOP_STOP, model.settle + CHOP_PERIODS * PERIOD)
    t, out = model.ramp(0.0, 0.0, 0.0, 0.0, stop - (CHOP_PERIODS + 1) * PERIOD, stop)
    return measure.peak_to_peak(t, out, t[-1] - CHOP_PERIODS * PERIOD, t[-1]) * 1e3 / SENSITIVITY_MV_PER_MT


def nonlinearity(model):
    phases = [[model.average(field, 16, 32, clock, model.settle, 1) for field in DC_FIELDS_MT]
              for clock in ("high", "low")]
    return measure.nonlinearity_pct(DC_FIELDS_MT, (np.array(phases[0]) + np.array(phases[1])) / 2)


def figures(parameters, workdir):
    model = Model(parameters, workdir)
    try:
        return {
            "sens_mv_per_mt":   float(sensitivity(model)),
            "bw_khz":           float(bandwidth(model)) / 1e3,
            "settle_us":        float(settling(model)) * 1e6,
            "ripple_mt_pp":     float(ripple(model)),
            "nonlinearity_pct": float(nonlinearity(model)),
        }
    except measure.MeasureError as error:
        raise ModelError(f"measurement failed: {error}") from None


# -----------------------------------------------------------------------------
# Trim readings
# -----------------------------------------------------------------------------

class ModelReadings:
    """read(field_mt, bias, ofs) for trim.procedure.trim: OUT in V over six
    whole periods after settling, choppers running, one vvp run a reading."""

    def __init__(self, parameters, workdir):
        self.model = Model(parameters, workdir)
        self.settle = max(whole_periods(READING_SETTLE), self.model.settle)
        self.cache = {}

    def read(self, field_mt, bias, ofs):
        key = (float(field_mt), bias, ofs)
        if key not in self.cache:
            try:
                self.cache[key] = self.model.average(float(field_mt), bias, ofs, "run",
                                                     self.settle, READING_PERIODS)
            except measure.MeasureError as error:
                raise ModelError(f"reading failed: {error}") from None
        return self.cache[key]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.runner PARAMETER_FILE WORKDIR", file=sys.stderr)
        return 2
    try:
        results = figures(read_parameters(argv[1]), argv[2])
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
