# -----------------------------------------------------------------------------
# measure.py : waveform measurements behind the channel benches
# -----------------------------------------------------------------------------
"""Figures computed from the tables that the benches write with wrdata.

Run as a post script, `python3 benches/measure.py KIND`, it reads the
bench's tables in $SIGNOFF_DIR and prints its figures as "name = number",
to which signoff adds the bench name. Every
failure (a missing file, a garbled line, a measure that finds nothing)
raises MeasureError and exits non-zero, so a run never passes on a zero.
"""

import math
import os
import sys

import numpy as np

CHOP_PERIOD = 250e-9
SENSITIVITY_MV_PER_MT = 10.0
SATURATION_HEADER = ["phase", "device", "vds", "vdsat"]
SATURATION_PHASES = ("a", "b")
SATURATION_CLOSE_MV = 100


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def read_table(path, names):
    """Read a wrdata file of len(names) vectors on one scale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    table = {"x": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    if np.any(np.diff(table["x"]) <= 0):
        raise MeasureError(f"{path}: scale does not increase")
    return table


def read_values(path, count):
    """Read one line of count numbers, as a deck's echo writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 1 or len(lines[0]) != count:
        raise MeasureError(f"{path}: expected one line of {count} numbers")
    try:
        values = [float(field) for field in lines[0]]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: not finite")
    return values


def read_raw(path):
    """First point of every vector in an ASCII raw file, by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such raw file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:stop] if line.strip()]
    fields = " ".join(lines[stop + 1:]).split()
    if len(names) != count or len(fields) < count + 1:
        raise MeasureError(f"{path}: {len(names)} names and {len(fields)} values for {count} vectors")
    try:
        values = [float(field) for field in fields[1:count + 1]]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    return dict(zip(names, values))


def read_saturation(path):
    """Each held phase's devices with their vds and vdsat, as the saturation
    bench writes them under its header line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines or lines[0][1] != SATURATION_HEADER:
        raise MeasureError(f"{path}: no header line")
    readings = {phase: {} for phase in SATURATION_PHASES}
    for number, fields in lines[1:]:
        if len(fields) != 4 or fields[0] not in readings:
            raise MeasureError(f"{path}:{number}: {' '.join(fields)}")
        phase, device = fields[:2]
        try:
            vds, vdsat = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasureError(f"{path}:{number}: not finite")
        if vdsat <= 0:
            raise MeasureError(f"{path}:{number}: vdsat not positive")
        if device in readings[phase]:
            raise MeasureError(f"{path}:{number}: {device} twice in phase {phase}")
        readings[phase][device] = (vds, vdsat)
    for phase, devices in readings.items():
        if not devices:
            raise MeasureError(f"{path}: no devices in phase {phase}")
    return readings


# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

def window_average(t, v, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def period_average(t, v, times, period=CHOP_PERIOD):
    """Average over the chopping period that ends at each of the given times."""
    return np.array([window_average(t, v, time - period, time) for time in times])


def settle_time(t, v, step_time, tolerance=0.01, period=CHOP_PERIOD):
    """Time from step_time until the one-period average stays within
    tolerance of the step size around its final value."""
    before = window_average(t, v, step_time - 4 * period, step_time)
    final = window_average(t, v, t[-1] - 4 * period, t[-1])
    step = final - before
    if abs(step) <= 0:
        raise MeasureError("no step in the output")
    times = np.arange(step_time + period, t[-1], period / 20)
    times = times[times <= t[-1]]
    averages = period_average(t, v, times, period)
    outside = np.abs(averages - final) > tolerance * abs(step)
    if not outside.any():
        return period
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= len(times):
        raise MeasureError("output still outside the band at the end of the record")
    return float(times[last + 1] - step_time)


def fundamental(t, v, start, stop, frequency):
    """Amplitude of the component at frequency over [start, stop], which
    should hold whole periods. Samples may be unevenly spaced."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 8:
        raise MeasureError("too few samples for a Fourier component")
    t, v = t[inside], v[inside]
    span = t[-1] - t[0]
    phase = 2 * math.pi * frequency * t
    cosine = np.trapezoid(v * np.cos(phase), t) * 2 / span
    sine = np.trapezoid(v * np.sin(phase), t) * 2 / span
    return float(math.hypot(cosine, sine))


def peak_to_peak(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples in the window")
    return float(v[inside].max() - v[inside].min())


def running_mean(t, v, times, period=CHOP_PERIOD):
    """Average over the period centred on each of the given times."""
    times = np.asarray(times, dtype=float)
    if len(times) == 0 or times[0] - period / 2 < t[0] or times[-1] + period / 2 > t[-1]:
        raise MeasureError("running mean reaches outside the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    upper = np.interp(times + period / 2, t, integral)
    lower = np.interp(times - period / 2, t, integral)
    return (upper - lower) / period


def ripple_pp(t, v, start, stop, period=CHOP_PERIOD):
    """Peak-to-peak of v less its running one-period mean, over the samples
    in [start, stop]: the periodic part, with a settling tail taken out."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples in the window")
    ripple = v[inside] - running_mean(t, v, t[inside], period)
    return float(ripple.max() - ripple.min())


def worst_dip_pct(t, current, start, stop):
    """Largest fall of a current below its window average, in percent."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples in the window")
    mean = window_average(t, current, start, stop)
    if mean == 0:
        raise MeasureError("zero mean current")
    return float(100 * (mean - current[inside].min()) / abs(mean))


# -----------------------------------------------------------------------------
# Static transfer
# -----------------------------------------------------------------------------

def nonlinearity_pct(x, y):
    """Largest deviation from the least-squares line, in percent of the
    line's span over the sweep."""
    if len(x) < 3:
        raise MeasureError("too few points for a line")
    slope, offset = np.polyfit(x, y, 1)
    span = abs(slope * (x.max() - x.min()))
    if span == 0:
        raise MeasureError("flat transfer")
    residual = y - (slope * x + offset)
    return float(100 * np.abs(residual).max() / span)


# -----------------------------------------------------------------------------
# Frequency domain
# -----------------------------------------------------------------------------

def _crossing(f, y, level):
    """First frequency where y falls through level, interpolated in log f."""
    below = np.nonzero(y < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"no fall through {level:g}")
    index = int(below[0])
    f0, f1 = math.log10(f[index - 1]), math.log10(f[index])
    y0, y1 = y[index - 1], y[index]
    return 10 ** (f0 + (level - y0) * (f1 - f0) / (y1 - y0))


def bandwidth(f, magnitude):
    """-3 dB frequency relative to the first point."""
    db = 20 * np.log10(np.abs(magnitude))
    return _crossing(f, db, db[0] - 3.0)


def second_order_fit(f, response, reach=1.2):
    """f0 and Q of 1 / (1 + s/(Q w0) + s^2/w0^2) fitted to the magnitude of a
    response up to reach times its -3 dB frequency. 1/|H|^2 is linear in 1,
    f^2 and f^4, so the fit is one least-squares solve. The magnitude and not
    the phase is matched, because the chain's further poles add phase that a
    second-order section cannot hold without losing the bandwidth."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(response, dtype=complex)
    if len(f) < 3 or len(f) != len(h) or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise MeasureError("no usable response to fit")
    h = h / h[0]
    corner = bandwidth(f, h)
    inside = f <= reach * corner
    if inside.sum() < 3:
        raise MeasureError("too few points below the -3 dB frequency")
    x, h = f[inside] / corner, h[inside]
    columns = np.column_stack([np.ones_like(x), x ** 2, x ** 4])
    (level, square, quartic), *_ = np.linalg.lstsq(columns, 1 / np.abs(h) ** 2, rcond=None)
    square, quartic = square / level, quartic / level
    if quartic <= 0:
        raise MeasureError("response is not a second-order low-pass")
    damping = square / math.sqrt(quartic) + 2
    f0 = corner * quartic ** -0.25
    if damping <= 0:
        raise MeasureError("response peaks beyond a second-order section")
    return float(f0), float(1 / math.sqrt(damping))


def section_bandwidth(f0, q):
    """-3 dB frequency of the second-order low-pass."""
    a = 1 / q ** 2 - 2
    return f0 * math.sqrt((-a + math.sqrt(a * a + 4)) / 2)


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, loop):
    """Unity-gain frequency and phase margin of a loop gain that is positive
    at low frequency (negative feedback)."""
    if np.real(loop[0]) <= 0:
        raise MeasureError("loop gain is not positive at the first frequency")
    db = 20 * np.log10(np.abs(loop))
    ugf = _crossing(f, db, 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at_ugf = float(np.interp(math.log10(ugf), np.log10(f), phase))
    return ugf, 180.0 + at_ugf


def noise_contributors(vectors, out_gain, s2_gain, count=5):
    """Largest device noise shares at the output, referred to S2, in V/rtHz.

    A device of the kit is a subcircuit holding one element (m...) or a body
    and heads (r...), so shares are summed in power over the last level of
    the name. Partial sources (a suffix after a device's own name) are not
    counted twice. The kit gives a fully-on nfet_g5v0d10v5 no finite noise,
    so such devices are returned apart, by name, for the bench to print."""
    if out_gain <= 0 or s2_gain <= 0:
        raise MeasureError("gains to OUT and S2 must be positive")
    shares = {name[len("onoise."):]: value for name, value in vectors.items()
              if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    devices = {}
    for device, value in shares.items():
        cuts = [index for index, char in enumerate(device) if char in "._"]
        if not any(device[:cut] in shares for cut in cuts):
            devices[device] = value
    if not devices:
        raise MeasureError("no device noise in the table")
    groups = {}
    for device, value in devices.items():
        path = device.split(".")
        if len(path) > 1 and len(path[0]) == 1:
            path = path[1:]
        instance = ".".join(path[:-1]) if len(path) > 1 else path[0]
        groups[instance] = groups.get(instance, 0.0) + value ** 2
    finite = {instance: power for instance, power in groups.items() if math.isfinite(power)}
    if not finite:
        raise MeasureError("no device has a finite noise")
    ranked = sorted(finite.items(), key=lambda pair: pair[1], reverse=True)[:count]
    shares = [(instance, math.sqrt(power) * s2_gain / out_gain) for instance, power in ranked]
    return shares, sorted(set(groups) - set(finite))


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def _directory():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set")
    return directory


def figures_step(directory):
    table = read_table(os.path.join(directory, "step.txt"), ["out"])
    settle = settle_time(table["x"], table["out"], step_time=4e-6)
    return {"settle_us": settle * 1e6}


def _from_first_sample(t, start):
    """start, or t[0] where start lies at most one step before it."""
    return t[0] if t[0] - (t[1] - t[0]) <= start < t[0] else start


def startup_time(t, v, band, drift_limit, period=CHOP_PERIOD):
    """Time until the one-period average stays within band of its final
    value. A record whose average still moves more than drift_limit over
    its last 2 us counts as never settled and returns the record length."""
    final = window_average(t, v, _from_first_sample(t, t[-1] - period), t[-1])
    earlier = window_average(t, v, _from_first_sample(t, t[-1] - 2e-6 - period), t[-1] - 2e-6)
    if abs(final - earlier) > drift_limit:
        return float(t[-1])
    times = np.arange(t[0] + period, t[-1], period / 20)
    times = times[times <= t[-1]]
    averages = np.array([window_average(t, v, _from_first_sample(t, time - period), time) for time in times])
    outside = np.nonzero(np.abs(averages - final) > band)[0]
    if len(outside) == 0:
        return float(times[0])
    return float(times[min(outside[-1] + 1, len(times) - 1)])


def at_operating_point(t, out, current, out_op, current_op, band,
                       current_share=0.02, period=CHOP_PERIOD):
    """True when the last period's average of OUT lies within band of the
    held-phase operating point and the plate current within current_share
    of its own."""
    if current_op == 0:
        raise MeasureError("zero plate current at the operating point")
    out_end = window_average(t, out, t[-1] - period, t[-1])
    current_end = window_average(t, current, t[-1] - period, t[-1])
    return (abs(out_end - out_op) <= band
            and abs(current_end - current_op) <= current_share * abs(current_op))


def wake_time(t, out, current, pd, out_op, current_op, band, drift_limit,
              current_share=0.02, longest=20e-6, period=CHOP_PERIOD):
    """Time from the PD release until the one-period averages of OUT and of
    the plate current stay within band and current_share of the operating
    point. A run that ends away from it, or whose OUT still moves more than
    drift_limit over its last 2 us, returns the record's length after the
    release, which must exceed longest so that such a run cannot read as
    awake within it."""
    if current_op == 0:
        raise MeasureError("zero plate current at the operating point")
    high = 0.5 * (np.max(pd) + np.min(pd))
    if not (pd[0] > high and pd[-1] < high) or np.max(pd) - np.min(pd) < 1.0:
        raise MeasureError("PD does not fall once from high to low")
    release = float(t[np.nonzero(pd < high)[0][0]])
    record = float(t[-1]) - release
    if record <= longest:
        raise MeasureError(f"record ends {record * 1e6:.2f} us after the release, at most {longest * 1e6:g} us")
    final = window_average(t, out, t[-1] - period, t[-1])
    earlier = window_average(t, out, t[-1] - 2e-6 - period, t[-1] - 2e-6)
    if abs(final - earlier) > drift_limit:
        return record
    times = np.arange(release + period, t[-1], period / 20)
    inside = np.array([abs(window_average(t, out, time - period, time) - out_op) <= band
                       and abs(window_average(t, current, time - period, time) - current_op)
                       <= current_share * abs(current_op)
                       for time in times], dtype=bool)
    if not inside[-1]:
        return record
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return float(times[0]) - release
    return float(times[outside[-1] + 1]) - release


def headroom_margins(supply, field, current, hall, corner_vdd, step=2e-6, t=None):
    """Supply margins below corner_vdd before the plate current, or the Hall
    gain at S2, falls 1% below its value at the top of the staircase."""
    levels = int(round(t[-1] / step))
    if levels < 3:
        raise MeasureError("staircase too short")
    volts, currents, gains = [], [], []
    for level in range(levels):
        start = level * step
        # the last level ends at the record's end, within rounding
        end = start + step
        if t[-1] < end <= t[-1] * (1 + 1e-9):
            end = t[-1]
        plus = (start + 0.5 * step - 2 * CHOP_PERIOD, start + 0.5 * step)
        minus = (end - 2 * CHOP_PERIOD, end)
        field_plus = window_average(t, field, *plus)
        field_minus = window_average(t, field, *minus)
        if field_plus <= field_minus:
            raise MeasureError(f"field not stepped in level {level}")
        volts.append(window_average(t, supply, *minus))
        currents.append((window_average(t, current, *plus) + window_average(t, current, *minus)) / 2)
        gains.append((window_average(t, hall, *plus) - window_average(t, hall, *minus))
                     / (field_plus - field_minus))
    volts = np.array(volts)
    if np.any(np.diff(volts) >= 0):
        raise MeasureError("supply does not fall step by step")
    margins = []
    for values in (np.abs(currents), np.abs(gains)):
        floor = 0.99 * values[0]
        low = np.nonzero(values < floor)[0]
        if len(low) == 0:
            crossing = volts[-1]
        else:
            index = int(low[0])
            if index == 0:
                raise MeasureError("below 1% at the top of the staircase")
            fraction = (values[index - 1] - floor) / (values[index - 1] - values[index])
            crossing = volts[index - 1] + fraction * (volts[index] - volts[index - 1])
        margins.append(1000 * (corner_vdd - crossing))
    return margins


def figures_chop(directory):
    table = read_table(os.path.join(directory, "chop.txt"), ["out", "s1", "vref", "iplate"])
    t = table["x"]
    start, stop = t[-1] - 8 * CHOP_PERIOD, t[-1]
    # the ripple over the last eight periods but half a period at each end,
    # where its running mean still lies inside the record
    ripple = ripple_pp(t, table["out"], start + CHOP_PERIOD / 2, stop - CHOP_PERIOD / 2)
    ripple *= 1e3 / SENSITIVITY_MV_PER_MT
    inside = (t >= start) & (t <= stop)
    excursion = float(np.abs(table["s1"][inside] - table["vref"][inside]).max() * 1e3)
    return {
        "ripple_mt_pp": ripple,
        "dip_pct": worst_dip_pct(t, table["iplate"], start, stop),
        "s1_mv": excursion,
    }


def figures_section(directory):
    table = read_table(os.path.join(directory, "section.txt"), ["re", "im"])
    response = table["re"] + 1j * table["im"]
    f0, q = second_order_fit(table["x"], response)
    return {
        "f0_khz": f0 / 1e3,
        "q": q,
        "fit_bw_khz": section_bandwidth(f0, q) / 1e3,
        "bw_khz": bandwidth(table["x"], response) / 1e3,
    }


def figures_dc(directory):
    phase_a = read_table(os.path.join(directory, "dc_a.txt"), ["out"])
    phase_b = read_table(os.path.join(directory, "dc_b.txt"), ["out"])
    if not np.array_equal(phase_a["x"], phase_b["x"]):
        raise MeasureError("the two phases were swept on different fields")
    average = (phase_a["out"] + phase_b["out"]) / 2
    return {"nonlinearity_pct": nonlinearity_pct(phase_a["x"], average)}


def figures_ac(directory):
    widths = []
    for name in ("ac_a.txt", "ac_b.txt"):
        table = read_table(os.path.join(directory, name), ["re", "im"])
        widths.append(bandwidth(table["x"], table["re"] + 1j * table["im"]))
    return {"bw_khz": min(widths) / 1e3}


def figures_loop(directory, prefix):
    margins = []
    for name in sorted(os.listdir(directory)):
        if not (name.startswith(prefix + "_") and name.endswith(".txt")):
            continue
        table = read_table(os.path.join(directory, name), ["tvre", "tvim", "tire", "tiim"])
        loop = middlebrook(table["tvre"] + 1j * table["tvim"], table["tire"] + 1j * table["tiim"])
        margins.append(phase_margin(table["x"], loop))
    if not margins:
        raise MeasureError(f"no {prefix}_*.txt tables in {directory}")
    ugf, margin = min(margins, key=lambda pair: pair[1])
    return {"pm_deg": margin, "ugf_mhz": ugf / 1e6}


def figures_noise(directory):
    vectors = read_raw(os.path.join(directory, "noise.raw"))
    out_gain, s2_gain = read_values(os.path.join(directory, "noise_gain.txt"), 2)
    ranked, not_finite = noise_contributors(vectors, out_gain, s2_gain)
    with open(os.path.join(directory, "noise_contributors.txt"), "w") as handle:
        for instance, density in ranked:
            handle.write(f"{instance} {density * 1e9:.4g}\n")
    for instance, density in ranked:
        print(f"contributor {instance}: {density * 1e9:.3g} nV/rtHz at S2")
    if not_finite:
        print(f"no finite noise, not ranked: {', '.join(not_finite)}")
    return {"contributor_nv": [density * 1e9 for _, density in ranked]}


def figures_startup(directory):
    table = read_table(os.path.join(directory, "startup.txt"), ["out", "iplate"])
    out_op, iplate_op = read_values(os.path.join(directory, "startup_op.txt"), 2)
    band = 1e-3 * SENSITIVITY_MV_PER_MT * 1.0
    drift = 1e-3 * SENSITIVITY_MV_PER_MT * 0.1
    t = table["x"]
    if not at_operating_point(t, table["out"], table["iplate"], out_op, iplate_op, band):
        settle = float(t[-1])
    else:
        settle = startup_time(t, table["out"], band, drift)
    wake = []
    for held in ("low", "high"):
        run = read_table(os.path.join(directory, f"wake_{held}.txt"), ["out", "iplate", "pd"])
        wake.append(wake_time(run["x"], run["out"], run["iplate"], run["pd"], out_op, iplate_op, band, drift))
        print(f"wake-up with CLK held {held}: {wake[-1] * 1e6:.3f} us")
    return {"settle_us": settle * 1e6, "wake_us": [time * 1e6 for time in wake]}


def figures_headroom(directory):
    table = read_table(os.path.join(directory, "headroom.txt"), ["vdd", "field", "iplate", "hall"])
    corner = os.environ.get("SIGNOFF_VDD")
    if corner is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    current, gain = headroom_margins(table["vdd"], table["field"], table["iplate"], table["hall"],
                                     float(corner), t=table["x"])
    return {"margin_mv": [current, gain]}


def figures_saturation(directory):
    readings = read_saturation(os.path.join(directory, "saturation.txt"))
    figures = {}
    for phase, devices in readings.items():
        margins = {device: 1000 * (vds - vdsat) for device, (vds, vdsat) in devices.items()}
        for device, margin in sorted(margins.items(), key=lambda item: item[1]):
            if margin < SATURATION_CLOSE_MV:
                print(f"phase {phase}, {device}: margin {margin:.1f} mV")
        worst = min(margins, key=margins.get)
        print(f"phase {phase}, smallest margin on {worst}")
        figures[f"margin_{phase}_mv"] = margins[worst]
    figures["margin_mv"] = min(figures.values())
    return figures

KINDS = {
    "step": figures_step,
    "chop": figures_chop,
    "dc": figures_dc,
    "section": figures_section,
    "ac": figures_ac,
    "startup": figures_startup,
    "noise": figures_noise,
    "headroom": figures_headroom,
    "saturation": figures_saturation,
    "loop": lambda directory: figures_loop(directory, "loop"),
    "levelbuf": lambda directory: figures_loop(directory, "levelbuf"),
    "preamp": lambda directory: figures_loop(directory, "preamp"),
    "filter": lambda directory: figures_loop(directory, "filter"),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in KINDS:
        print(f"usage: measure.py {{{','.join(KINDS)}}}", file=sys.stderr)
        return 2
    try:
        figures = KINDS[argv[1]](_directory())
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in np.atleast_1d(values):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
