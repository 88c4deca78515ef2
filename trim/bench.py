# -----------------------------------------------------------------------------
# bench.py : trim at 27 C and 3.3 V, verify at the corner
# -----------------------------------------------------------------------------
"""Command bench behind the trim rows.

Each reading is one ngspice run of the whole channel with the choppers
running, averaged over four whole periods after 6 us of settling. The run
starts from a held phase, so the filter settles a step as large as the
chopped array offset times the gain. The readings for the IBIAS drift serve
only as differences between +20 mT and zero field, in which that common
step cancels, so they settle for 3.5 us. Every run includes the same header
and netlist, so it draws the same mismatch sample. Readings are kept by
their conditions and reused within the run.

After the trim, two checks move what the trim cannot see: the CLK duty by
DUTY_SHIFT either way at 27 C, and IBIAS by IBIAS_DRIFT either way at the
corner.
"""

import os
import re
import subprocess
import sys

from trim import procedure

TRIM_VDD = 3.3
TRIM_TEMP = 27.0
SETTLE = 6e-6
DIFFERENCE_SETTLE = 3.5e-6
AVERAGE = 1.0e-6
DUTY_SHIFT = 0.0025
IBIAS_DRIFT = 0.005

DECK = """trim reading
.include {header}
.param vdd = {vdd}
.param vref = {vref}
.temp {temp}
.include {netlist}
.include {root}/circuits/riesh.spice
.include {root}/benches/hall_plate.spice
.include {root}/benches/fixture.spice

.param bias_code   = {bias}
.param ofs_code    = {ofs}
.param ibias_scale = {ibias_scale}
.param duty        = {duty}

Vdd     vdd    0 {{vdd}}
Vrefsrc vrefin 0 {{vref}}
Vclk    clkin  0 pulse(0 {{vdd}} 0 5n 5n {{duty * 250n - 5n}} 250n)
Vfield  bfield 0 dc {field}

* thermometer: 1 V at 27 C, 10 mV per kelvin
Itemp 0 thermo 1m
Rtemp thermo 0 1k tc1=0.01

* Gear at steps of at most 4 ns reads within 0.2 mV of gear at 1 ns, where
* trapezoidal steps were up to 4.4 mV off on a mismatch sample.
.options method=gear
.save v(out) v(vdd) v(thermo)
.tran 1n {stop} 0 4n

.control
run
meas tran reading avg v(out) from={settle} to={stop}
meas tran supply avg v(vdd) from={settle} to={stop}
echo "reading = $&reading"
meas tran thermo avg v(thermo) from={settle} to={stop}
let temperature = 27 + (thermo - 1) / 0.01
echo "supply = $&supply"
echo "temperature = $&temperature"
.endc
.end
"""


class SpiceReadings:
    def __init__(self, root, header, netlist, directory):
        self.root = root
        self.header = header
        self.netlist = netlist
        self.directory = directory
        self.cache = {}

    def read(self, vdd, vref, temp, field_mt, bias, ofs, ibias_scale=1.0, duty=0.5,
             settle=SETTLE):
        key = (vdd, vref, temp, field_mt, bias, ofs, ibias_scale, duty, settle)
        if key not in self.cache:
            self.cache[key] = self._simulate(*key)
        return self.cache[key]

    def _simulate(self, vdd, vref, temp, field_mt, bias, ofs, ibias_scale, duty, settle):
        name = f"reading_{len(self.cache) + 1:02d}"
        deck = os.path.join(self.directory, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(
                header=self.header, netlist=self.netlist, root=self.root,
                vdd=vdd, vref=vref, temp=temp, bias=bias, ofs=ofs,
                ibias_scale=ibias_scale, duty=duty,
                field=field_mt * 1e-3, settle=settle, stop=settle + AVERAGE))
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.directory,
                                capture_output=True, text=True, timeout=900)
        with open(os.path.join(self.directory, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        values = dict(re.findall(r"^(reading|supply|temperature) = (\S+)$", result.stdout, re.M))
        if result.returncode != 0 or len(values) != 3:
            raise procedure.TrimError(f"{name}: ngspice gave no reading (exit {result.returncode})")
        if abs(float(values["supply"]) - vdd) > 1e-3:
            raise procedure.TrimError(f"{name}: ran at {values['supply']} V, not {vdd} V")
        if abs(float(values["temperature"]) - temp) > 0.1:
            raise procedure.TrimError(f"{name}: ran at {values['temperature']} C, not {temp} C")
        return float(values["reading"])


def main():
    try:
        root = os.getcwd()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"trim: missing or bad environment: {error}", file=sys.stderr)
        return 2

    readings = SpiceReadings(root, header, netlist, directory)
    trim_vref = TRIM_VDD / 2

    def at_trim(field, bias, ofs):
        return readings.read(TRIM_VDD, trim_vref, TRIM_TEMP, field, bias, ofs)

    def at_corner(field, bias, ofs):
        return readings.read(vdd, vref, temp, field, bias, ofs)

    try:
        codes = procedure.trim(at_trim, trim_vref, TRIM_VDD)
        zero_trimmed = procedure.check_reading(at_trim(0.0, codes.bias, codes.ofs), TRIM_VDD)
        zero_default, sens_default = procedure.verify(
            at_corner, procedure.BIAS_DEFAULT, procedure.OFS_ZERO, vdd)
        zero, sens = procedure.verify(at_corner, codes.bias, codes.ofs, vdd)
        zero_duty = [procedure.check_reading(
            readings.read(TRIM_VDD, trim_vref, TRIM_TEMP, 0.0, codes.bias, codes.ofs,
                          duty=0.5 + shift), TRIM_VDD) for shift in (-DUTY_SHIFT, DUTY_SHIFT)]
        sens_drift = []
        for scale in (1 - IBIAS_DRIFT, 1 + IBIAS_DRIFT):
            def drifted(field, bias, ofs, scale=scale):
                return readings.read(vdd, vref, temp, field, bias, ofs, ibias_scale=scale,
                                     settle=DIFFERENCE_SETTLE)
            sens_drift.append(procedure.verify(drifted, codes.bias, codes.ofs, vdd)[1])
    except procedure.TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    figures = {
        "bias_code": codes.bias,
        "ofs_code": codes.ofs,
        "offset_27c_mt": 1000 * (zero_trimmed - trim_vref) / procedure.TARGET_MV_PER_MT,
        "sens_untrimmed_mv_per_mt": sens_default,
        "offset_untrimmed_mt": 1000 * (zero_default - vref) / sens_default,
        "sens_mv_per_mt": sens,
        "offset_mt": 1000 * (zero - vref) / sens,
        "offset_duty_mt": [1000 * (moved - trim_vref) / procedure.TARGET_MV_PER_MT
                           for moved in zero_duty],
        "sens_ibias_mv_per_mt": sens_drift,
        "readings": len(readings.cache),
    }
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
