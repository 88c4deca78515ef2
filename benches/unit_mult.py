# -----------------------------------------------------------------------------
# unit_mult.py : one multiplied kit instance against separate unit instances
# -----------------------------------------------------------------------------
"""Outside CI: `python3 benches/unit_mult.py [samples] [jobs]`, by default
2000 samples on 4 jobs.

The DAC bits are kit instances with m and mult set to their unit count. This
bench checks that such an instance has the mismatch of that many separate
units. One bit of 32 offset DAC units (three W 0.5, L 20 PMOS in series) is
drawn twice beside each other at tt, 27 C: once as 96 separate instances,
once as three instances with m=32 mult=32. Each sample is one ngspice run
with its own fixed seed; the bench prints the sigma of both currents and
their ratio, and exits non-zero if a run gives no current.
"""

import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
import tempfile

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK}/sky130A/libs.tech/combined"
UNITS = 32
DEVICE = "sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20"

HEADER = f"""unit_mult seed {{seed}}
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {COMBINED}/continuous/parameters_fet_tt.spice
.include {COMBINED}/continuous/parameters_res_nom.spice
.include {COMBINED}/continuous/parameters_cap_nom.spice
.include {COMBINED}/continuous/models_global.spice
.include {COMBINED}/continuous/models_fet.spice
.include {COMBINED}/corners/tt.spice
.option seed={{seed}}
.temp 27
"""

# gate at 1.3 V below VDD, about 18 nA a unit, drains held at 1 V
BODY = """Vdd vdd 0 3.3
Vg  g   0 2.0
Vd1 d1  0 1.0
Vd2 d2  0 1.0
{separate}
XMa m1 g vdd vdd {device} m={units} mult={units}
XMb m2 g m1  vdd {device} m={units} mult={units}
XMc d2 g m2  vdd {device} m={units} mult={units}
.control
op
print i(vd1)
print i(vd2)
.endc
.end
"""


def deck(seed):
    separate = "\n".join(
        f"XA{unit} a{unit} g vdd vdd {DEVICE}\n"
        f"XB{unit} b{unit} g a{unit} vdd {DEVICE}\n"
        f"XC{unit} d1 g b{unit} vdd {DEVICE}"
        for unit in range(UNITS))
    return HEADER.format(seed=seed) + BODY.format(separate=separate, device=DEVICE, units=UNITS)


def run(seed, directory):
    path = os.path.join(directory, f"seed_{seed:03d}.sp")
    with open(path, "w") as handle:
        handle.write(deck(seed))
    result = subprocess.run(["ngspice", "-b", path], cwd=directory,
                            capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^i\((vd[12])\) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or len(found) != 2:
        raise RuntimeError(f"seed {seed}: ngspice gave no currents (exit {result.returncode})")
    return float(found["vd1"]), float(found["vd2"])


def relative_sigma(values):
    return statistics.stdev(values) / statistics.mean(values)


def main(argv):
    samples = int(argv[1]) if len(argv) > 1 else 2000
    jobs = int(argv[2]) if len(argv) > 2 else 4
    with tempfile.TemporaryDirectory() as directory:
        with open(os.path.join(directory, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            currents = list(pool.map(lambda seed: run(seed, directory), range(1, samples + 1)))
    separate = relative_sigma([pair[0] for pair in currents])
    multiplied = relative_sigma([pair[1] for pair in currents])
    print(f"samples = {samples}")
    print(f"separate_sigma_pct = {100 * separate:.4f}")
    print(f"multiplied_sigma_pct = {100 * multiplied:.4f}")
    print(f"ratio = {multiplied / separate:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
