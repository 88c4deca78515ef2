# -----------------------------------------------------------------------------
# sensitivity.py : chopped offset per pair device gate offset
# -----------------------------------------------------------------------------
"""Writes doc/sensitivity.rst from copies of the chop bench's run folders.

Each copy of a corner's run.sp and cells.spice puts a DC source in series
with the gate of one chopper pair device inside the stages subcircuit, or
none for the corner's base copy, and saves the preamplifier output. The
sensitivity is the shift of the average of xdut.pout less vref over the
run's last microsecond, at 10 mV/mT, per millivolt of gate offset. The
rectified offset's sigma follows from the kit's threshold mismatch
coefficients, read from the model files that the run includes.
"""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "doc"))
import measure  # noqa: E402
import runs  # noqa: E402

ROOT = runs.ROOT
DEFAULT_RUN = os.path.join(ROOT, "build", "signoff", "sensitivity")
DEFAULT_COPIES = os.path.join(ROOT, "build", "sensitivity")
OUTPUT = os.path.join(ROOT, "doc", "sensitivity.rst")
CORNERS = ["tt", "slow", "slow_cold", "fast"]
DEVICES = ["XMpa1", "XMpb1", "XMna1", "XMnb1", "XMpa2", "XMpb2", "XMna2", "XMnb2"]
GATE_OFFSET_MV = 5.0
WINDOW = 1e-6
OUTPUT_MV_PER_MT = measure.SENSITIVITY_MV_PER_MT
TWINS = {1: 5, 2: 4, 4: 2, 5: 1}
OUTER_STAGES = [1, 2, 4, 5]
KINDS = {"p": ("PMOS", "sky130_fd_pr__pfet_g5v0d10v5"), "n": ("NMOS", "sky130_fd_pr__nfet_g5v0d10v5")}
DIP_AGREEMENT_PCT = 0.01
RUN_TIMEOUT = 900
INPUTS = ["circuits", "benches", "layout", "signoff"]
DEVICE_NAME = re.compile(r"^XM([pn])([ab])(\d)$")


class SensitivityError(Exception):
    pass


@dataclass
class Reading:
    name: str
    pout_mv: float
    dip_pct: float


@dataclass
class Device:
    name: str
    kind: str
    side: str
    stage: int
    width: float
    length: float
    mult: float = 1.0


# -----------------------------------------------------------------------------
# Copies
# -----------------------------------------------------------------------------

def parse_device(name):
    match = DEVICE_NAME.match(name)
    if not match:
        raise SensitivityError(f"{name} is not a chopper pair device (XM, p or n, a or b, stage)")
    kind, side, stage = match.groups()
    if int(stage) not in OUTER_STAGES:
        raise SensitivityError(f"{name}: stage {stage} is not chopped")
    return kind, side, int(stage)


def stages_block(text):
    """Start and end line of the stages subcircuit in a netlist."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(r"^\.subckt\s+stages\s", line, re.I)]
    if len(starts) != 1:
        raise SensitivityError(f"{len(starts)} stages subcircuits in the netlist")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"^\.ends\b", lines[index], re.I):
            return lines, starts[0], index
    raise SensitivityError("the stages subcircuit has no .ends")


def device_line(text, name):
    """Index and fields of one device's line inside the stages subcircuit."""
    lines, start, end = stages_block(text)
    found = [index for index in range(start + 1, end)
             if lines[index].split() and lines[index].split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise SensitivityError(f"{name}: {len(found)} lines in the stages subcircuit")
    if end > found[0] + 1 and lines[found[0] + 1].startswith("+"):
        raise SensitivityError(f"{name}: continued lines are not handled")
    return lines, found[0], lines[found[0]].split()


def device_size(text, name):
    """Width, length and mult of a pair device, in the kit's units (um)."""
    kind, side, stage = parse_device(name)
    _, _, fields = device_line(text, name)
    values = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        values[key.lower()] = value
    if fields[5] != KINDS[kind][1]:
        raise SensitivityError(f"{name} is a {fields[5]}, not a {KINDS[kind][1]}")
    try:
        width, length = float(values["w"]), float(values["l"])
        mult = float(values.get("mult", values.get("m", "1")))
    except (KeyError, ValueError):
        raise SensitivityError(f"{name}: no numeric w and l in {' '.join(fields)}") from None
    return Device(name, KINDS[kind][0], side, stage, width, length, mult)


def insert_gate_source(text, name, offset_mv):
    """The netlist with a DC source of offset_mv in series with the gate of
    one device of the stages subcircuit, plus toward the device."""
    lines, index, fields = device_line(text, name)
    gate = fields[2]
    node = f"{gate}_offset_{name.lower()}"
    fields[2] = node
    lines[index] = " ".join(fields)
    lines.insert(index + 1, f"Vgate_{name.lower()} {node} {gate} dc {offset_mv * 1e-3:.6g}")
    return "\n".join(lines) + "\n"


def save_pout(text):
    """The chop deck with the preamplifier output and vref saved into pout.txt."""
    lines = text.splitlines()
    saves = [index for index, line in enumerate(lines) if line.lower().startswith(".save ")]
    writes = [index for index, line in enumerate(lines) if line.startswith("wrdata chop.txt ")]
    if len(saves) != 1 or len(writes) != 1:
        raise SensitivityError(f"run.sp has {len(saves)} .save and {len(writes)} wrdata chop.txt lines")
    lines[saves[0]] += " v(xdut.pout)"
    lines.insert(writes[0] + 1, "wrdata pout.txt v(xdut.pout) v(vref)")
    return "\n".join(lines) + "\n"


def make_copy(source, spiceinit, target, device=None, offset_mv=GATE_OFFSET_MV):
    """A copy of one corner's run folder, with a gate offset on device."""
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(source, name)):
            raise SensitivityError(f"no {name} in {source}")
    if not os.path.isfile(spiceinit):
        raise SensitivityError(f"no {spiceinit}")
    if os.path.isdir(target):
        shutil.rmtree(target)
    os.makedirs(target)
    with open(os.path.join(source, "run.sp")) as handle:
        deck = save_pout(handle.read())
    with open(os.path.join(source, "cells.spice")) as handle:
        cells = handle.read()
    if device is not None:
        cells = insert_gate_source(cells, device, offset_mv)
    for name, text in (("run.sp", deck), ("cells.spice", cells)):
        with open(os.path.join(target, name), "w") as handle:
            handle.write(text)
    shutil.copy(spiceinit, os.path.join(target, ".spiceinit"))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def pout_average_mv(folder, window=WINDOW):
    """Average of pout less vref over the run's last window, in mV."""
    table = measure.read_table(os.path.join(folder, "pout.txt"), ["pout", "vref"])
    t = table["x"]
    return 1000 * measure.window_average(t, table["pout"] - table["vref"], t[-1] - window, t[-1])


def run_copy(folder):
    """Rerun a copy with ngspice and read its output average and dip."""
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SensitivityError(f"{folder}: ngspice ran past {RUN_TIMEOUT} s") from None
    if result.returncode != 0:
        raise SensitivityError(f"{folder}: ngspice exited {result.returncode}")
    try:
        dip = measure.figures_chop(folder)["dip_pct"]
        return Reading(os.path.basename(folder), pout_average_mv(folder), dip)
    except measure.MeasureError as error:
        raise SensitivityError(f"{folder}: {error}") from None


def bench_dip(folder):
    """The chop bench's own dip figure in its run folder."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise SensitivityError(f"no {path}: the chop bench did not finish there")
    with open(path) as handle:
        found = re.findall(r"^dip_pct = (\S+)$", handle.read(), re.M)
    if len(found) != 1:
        raise SensitivityError(f"{path}: {len(found)} dip_pct lines")
    try:
        return float(found[0])
    except ValueError:
        raise SensitivityError(f"{path}: dip_pct {found[0]!r} is not a number") from None


# -----------------------------------------------------------------------------
# Kit mismatch
# -----------------------------------------------------------------------------

def model_files(deck):
    """models_global.spice and models_fet.spice that a run includes."""
    found = {}
    for line in deck.splitlines():
        match = re.match(r"^\.include\s+(\S+/(models_global|models_fet)\.spice)\s*$", line)
        if match:
            found[match.group(2)] = match.group(1)
    if set(found) != {"models_global", "models_fet"}:
        raise SensitivityError("run.sp includes no models_global.spice and models_fet.spice")
    return found["models_global"], found["models_fet"]


def threshold_coefficient(global_text, fet_text, model):
    """The kit's threshold mismatch coefficient of a device in V um, with the
    check that the device applies it over sqrt(l w mult)."""
    found = re.findall(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*(\S+)", global_text, re.M)
    if len(found) != 1:
        raise SensitivityError(f"{len(found)} threshold mismatch coefficients for {model}")
    law = (f"sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
           "/sqrt(l*w*mult)")
    block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", fet_text, re.M | re.S | re.I)
    if not block or law not in block.group(0).replace(" ", ""):
        raise SensitivityError(f"{model} does not apply its coefficient over sqrt(l*w*mult)")
    try:
        return float(found[0])
    except ValueError:
        raise SensitivityError(f"{model}: coefficient {found[0]!r} is not a number") from None


def threshold_sigma_mv(coefficient, device):
    """One device's threshold sigma in mV."""
    return 1000 * coefficient / math.sqrt(device.width * device.length * device.mult)


# -----------------------------------------------------------------------------
# Combining
# -----------------------------------------------------------------------------

def sensitivity_mt_per_mv(shift_mv, offset_mv=GATE_OFFSET_MV):
    """Output shift in mV at OUT's scale over the gate offset, in mT/mV."""
    return shift_mv / OUTPUT_MV_PER_MT / offset_mv


def pair_sigma_mt(sens_a, sigma_a_mv, sens_b, sigma_b_mv):
    """Rectified offset sigma of one pair in mT: each device's sensitivity
    times its own threshold sigma, in quadrature. With equal sizes and
    equal and opposite sensitivities this is the sensitivity times the
    sigma of the pair's threshold difference."""
    return math.hypot(sens_a * sigma_a_mv, sens_b * sigma_b_mv)


def total_sigma_mt(pair_sigmas):
    """Quadrature sum over the eight pairs, {(kind, stage): sigma}, where a
    stage missing its own pair takes its mirror twin's."""
    total = 0.0
    for kind in ("PMOS", "NMOS"):
        for stage in OUTER_STAGES:
            sigma = pair_sigmas.get((kind, stage), pair_sigmas.get((kind, TWINS[stage])))
            if sigma is None:
                raise SensitivityError(f"no {kind} pair at stage {stage} or its twin")
            total += sigma ** 2
    return math.sqrt(total)


@dataclass
class PairResult:
    kind: str
    stage: int
    device_a: Device
    device_b: Device
    sens_a: float
    sens_b: float
    sigma_a_mv: float
    sigma_b_mv: float

    @property
    def difference_mv(self):
        return math.hypot(self.sigma_a_mv, self.sigma_b_mv)

    @property
    def sigma_mt(self):
        return pair_sigma_mt(self.sens_a, self.sigma_a_mv, self.sens_b, self.sigma_b_mv)


def pairs(devices, sensitivities, coefficients):
    """Every pair whose two devices were measured."""
    found = {}
    for device in devices:
        found.setdefault((device.kind, device.stage), {})[device.side] = device
    results = []
    for (kind, stage), sides in sorted(found.items(), key=lambda item: (item[0][1], item[0][0] == "NMOS")):
        if set(sides) != {"a", "b"}:
            continue
        a, b = sides["a"], sides["b"]
        coefficient = coefficients[kind]
        results.append(PairResult(kind, stage, a, b, sensitivities[a.name], sensitivities[b.name],
                                  threshold_sigma_mv(coefficient, a), threshold_sigma_mv(coefficient, b)))
    return results


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78) + "\n\n"


def corner_tables(corner, base, readings, devices, pair_results, total):
    device_rows = [["none (base copy)", f"{base.pout_mv / OUTPUT_MV_PER_MT:.3f} (offset)", "", f"{base.dip_pct:.2f}"]]
    for device in devices:
        reading = readings[device.name]
        shift = reading.pout_mv - base.pout_mv
        device_rows.append([f"``{device.name}``, {device.kind} stage {device.stage}",
                            f"{shift / OUTPUT_MV_PER_MT:+.3f}",
                            f"{sensitivity_mt_per_mv(shift):+.3f}", f"{reading.dip_pct:.2f}"])
    pair_rows = []
    for pair in pair_results:
        twin = TWINS[pair.stage]
        pair_rows.append([f"{pair.kind} stages {pair.stage} and {twin}",
                          f"{pair.device_a.width:g}/{pair.device_a.length:g}",
                          f"{pair.difference_mv:.2f}", f"{pair.sens_a:+.3f}", f"{pair.sens_b:+.3f}",
                          f"{pair.sigma_mt:.2f} each"])
    pair_rows.append(["all eight pairs", "", "", "", "", f"{total:.2f}"])
    title = f"{corner}"
    return (f"{title}\n{'-' * len(title)}\n\n"
            + paragraph(f"The shift of the chopped output at {corner} for +{GATE_OFFSET_MV:g} mV on each "
                        "device's gate, and the plate current dip of each copy, are listed below.")
            + runs.list_table([f"Gate offset of +{GATE_OFFSET_MV:g} mV on", "Shift (mT)", "Sensitivity (mT/mV)",
                          "Dip (%)"], device_rows)
            + "\n"
            + paragraph(f"The predicted rectified offset at {corner} is listed below, each pair "
                        "counted once for itself and once for its mirror twin.")
            + runs.list_table(["Pair", "W/L (um)", "Threshold difference sigma (mV)", "Device a (mT/mV)",
                          "Device b (mT/mV)", "Rectified sigma (mT)"], pair_rows)
            + "\n")


def summary_rows(results):
    rows = []
    for corner, (_, pair_results, total) in results.items():
        by_pair = {(pair.kind, pair.stage): pair for pair in pair_results}
        cells = [corner]
        for key in (("PMOS", 1), ("NMOS", 1), ("PMOS", 2), ("NMOS", 2)):
            pair = by_pair.get(key)
            cells.append(f"{pair.sens_a:+.3f} / {pair.sens_b:+.3f}" if pair else "not run")
        cells.append(f"{total:.2f}")
        rows.append(cells)
    return rows


def document(results, coefficients, commit, where, run_view, cpu_seconds):
    text = HEADER
    text += paragraph(
        "This file is generated by benches/sensitivity.py (make sensitivity). The chop bench ran once "
        f"at each corner in the signoff sim run of signoff/riesh.toml at commit {commit} ({where}), "
        f"without mismatch, with {run_view}. In copies of each corner's run folder a DC source of "
        f"+{GATE_OFFSET_MV:g} mV in series with the gate of one chopper pair device inside the stages "
        "subcircuit moves the chopped offset. The shift is read on the average of the preamplifier "
        "output less VREF over the run's last microsecond (3 to 4 us), at 10 mV/mT, against the "
        "corner's base copy, which has no source. The dip is the plate current's worst fall through "
        "a chopper edge, read as the chop bench reads it, and the base copy's dip agrees with the "
        f"chop bench's own within {DIP_AGREEMENT_PCT} percentage point. The copies took "
        f"{cpu_seconds:.0f} s of CPU time.")
    text += "1. Kit mismatch\n===============\n\n"
    text += paragraph(
        "The threshold mismatch coefficients are read from the kit's model files that the runs "
        "include (models_global.spice, checked against models_fet.spice), where each device's "
        "threshold takes a random shift whose sigma is the coefficient over the square root of the "
        "device's W L in square micrometres. They are "
        f"{coefficients['PMOS'] * 1e3:.1f} mV um for the thick-oxide PMOS and "
        f"{coefficients['NMOS'] * 1e3:.1f} mV um for the thick-oxide NMOS. Each pair's rectified "
        "sigma is each device's sensitivity times its own threshold sigma, added in quadrature, "
        "which is the sensitivity times the sigma of the pair's threshold difference where the two "
        "sensitivities are equal and opposite. Stages 1 and 5 are taken as twins, as are stages 2 "
        "and 4, so the eight pairs add in quadrature as four measured pairs counted twice. The "
        "array places their pair islands mirrored, but its wiring is not mirrored, and the "
        "extracted capacitances of mirrored nets differ, so the twin of a measured pair "
        "is assumed, not measured. The "
        "prediction is linear in each gate offset and takes no account of the pairs' current "
        "factor mismatch.")
    text += "2. Summary\n==========\n\n"
    text += paragraph("The sensitivities of device a and device b of each measured pair, and the "
                      "predicted sigma of the rectified offset, are listed below for each corner.")
    text += runs.list_table(["Corner", "PMOS stage 1 (mT/mV)", "NMOS stage 1 (mT/mV)", "PMOS stage 2 (mT/mV)",
                        "NMOS stage 2 (mT/mV)", "Rectified sigma (mT)"], summary_rows(results))
    text += "\n3. Corners\n==========\n\n"
    for corner, (tables, _, _) in results.items():
        text += tables
    return text.rstrip("\n") + "\n"


HEADER = """.. ----------------------------------------------------------------------------
.. sensitivity.rst : chopped offset per pair device gate offset
.. ----------------------------------------------------------------------------
.. Generated by benches/sensitivity.py (make sensitivity); do not edit.

==========================================
RIESH chopper pair offset sensitivity
==========================================

"""


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def run_commit(commit=None):
    try:
        return runs.clean_commit(INPUTS, commit)
    except runs.RunError as error:
        raise SensitivityError(str(error)) from None


def measure_corner(run, copies, corner, names, cores):
    source = os.path.join(run, "spec", "chop", corner)
    spiceinit = os.path.join(run, "spice", ".spiceinit")
    with open(os.path.join(source, "cells.spice")) as handle:
        cells = handle.read()
    devices = [device_size(cells, name) for name in names]
    jobs = [("base", None)] + [(name, name) for name in names]
    for folder, device in jobs:
        make_copy(source, spiceinit, os.path.join(copies, corner, folder), device)
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
        futures = {folder: pool.submit(run_copy, os.path.join(copies, corner, folder))
                   for folder, _ in jobs}
        readings = {folder: future.result() for folder, future in futures.items()}
    base = readings.pop("base")
    dip = bench_dip(source)
    if abs(base.dip_pct - dip) > DIP_AGREEMENT_PCT:
        raise SensitivityError(f"{corner}: the base copy's dip {base.dip_pct:.3f}% is not the "
                               f"chop bench's {dip:.3f}%")
    return base, readings, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="chopper pair sensitivities into doc/sensitivity.rst")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="out folder of the chop bench's run")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas")
    parser.add_argument("--devices", default=",".join(DEVICES), help="pair devices, with commas")
    parser.add_argument("--copies", default=DEFAULT_COPIES, help="folder for the copies")
    parser.add_argument("--cores", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--commit", help="commit of the run, where HEAD is not")
    parser.add_argument("--output", default=OUTPUT, help="file to write")
    args = parser.parse_args(argv)
    run = os.path.abspath(args.run)
    corners = [corner for corner in args.corners.split(",") if corner]
    names = [name for name in args.devices.split(",") if name]
    started = time.time()

    try:
        for name in names:
            parse_device(name)
        chop = os.path.join(run, "spec", "chop")
        with open(os.path.join(chop, corners[0], "run.sp")) as handle:
            global_path, fet_path = model_files(handle.read())
        with open(global_path) as handle:
            global_text = handle.read()
        with open(fet_path) as handle:
            fet_text = handle.read()
        coefficients = {kind: threshold_coefficient(global_text, fet_text, model)
                        for kind, model in KINDS.values()}
        commit, run_view = run_commit(args.commit), runs.described_view(chop)

        results = {}
        for corner in corners:
            base, readings, devices = measure_corner(run, args.copies, corner, names, args.cores)
            sensitivities = {name: sensitivity_mt_per_mv(reading.pout_mv - base.pout_mv)
                             for name, reading in readings.items()}
            pair_results = pairs(devices, sensitivities, coefficients)
            total = total_sigma_mt({(pair.kind, pair.stage): pair.sigma_mt for pair in pair_results})
            results[corner] = (corner_tables(corner, base, readings, devices, pair_results, total),
                               pair_results, total)
            print(f"{corner}: base offset {base.pout_mv / OUTPUT_MV_PER_MT:.3f} mT, dip {base.dip_pct:.2f}%")
            for name in names:
                print(f"  {name:6s} {sensitivities[name]:+.3f} mT/mV  dip {readings[name].dip_pct:.2f}%")
            print(f"  rectified sigma {total:.2f} mT")
    except (SensitivityError, runs.RunError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    with open(args.output, "w") as handle:
        handle.write(document(results, coefficients, commit, os.path.relpath(run, ROOT), run_view, cpu))
    print(f"wrote {os.path.relpath(args.output, ROOT)}: {cpu:.0f} s CPU in the copies, "
          f"{time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
