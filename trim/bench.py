# -----------------------------------------------------------------------------
# bench.py : trim at 27 C and 3.3 V, verify at the corner
# -----------------------------------------------------------------------------
"""Command bench behind the trim rows.

Each reading is one ngspice run of the whole channel with the choppers
running, from an operating point at a held phase. The output filter then
settles a step as large as the chopped array offset times the gain, which
takes about 6 us at the slow corner, while the preamplifier's output settles
within 1.5 us. The Sallen-Key network passes its input's average unchanged
once settled, since no DC flows in its capacitors, and its buffer adds its
own offset. So a reading is the preamplifier output's average over four
whole periods after 1.5 us, plus the buffer's offset (out minus its input)
at the operating point (design note 3.15). At the slow corner, where the
filter settles slowest, the trimmed zero-field reading at the corner also
runs 7 us and averages the output itself over its last four periods; the
difference is the reading_error figure. Every run includes the same header
and netlist, so it draws the same mismatch sample. Readings are kept by
their conditions and reused within the run.

Corners that share a process and R and C, as slow and slow_cold do, trim
the same draw at the same 27 C and 3.3 V, so their trim readings are the
same runs. A reading is therefore also kept in the configuration's folder
under a digest of everything that the run reads but the header's own
comment and .temp lines, which the reading's .temp overrides, and a run
that finds it there takes it instead of running ngspice again. A lock file
per digest lets the second run wait for the first.

After the trim, two checks move what the trim cannot see: the CLK duty by
DUTY_SHIFT either way at 27 C, and IBIAS by IBIAS_DRIFT either way at the
corner.

A part that the trim refuses prints accepted = 0 and is measured at the
clamped codes that the trim chose, as it would leave a tester that ignored
the refusal, so each row still judges its own figure. The refusal's reasons
go to stderr. A garbled reading or a failed run still ends the bench with a
non-zero exit.
"""

import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys

from trim import procedure

TRIM_VDD = 3.3
TRIM_TEMP = 27.0
SETTLE = 1.5e-6
AVERAGE = 1.0e-6
CHECK_STOP = 7e-6
CHECK_CORNER = "slow"
DUTY_SHIFT = 0.0025
IBIAS_DRIFT = 0.005

DECK = """trim reading
.include {header}
.param vdd = {vdd}
.param vref = {vref}
.temp {temp}
.include {netlist}
{includes}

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
.options method=gear{options}
.save v(out) v(vdd) v(thermo) v(xdut.pout) v(xdut.pos)
.tran 1n {stop} 0 4n

.control
run
* the filter buffer's offset at the operating point, and the filter input's
* average over whole periods once the preamplifier has settled
let buffer_offset = v(out)[0] - v(xdut.pos)[0]
meas tran pout_average avg v(xdut.pout) from={settle} to={window}
let reading = pout_average + buffer_offset
echo "reading = $&reading"
* the output itself over the run's last four periods
meas tran direct avg v(out) from={last} to={stop}
echo "direct = $&direct"
meas tran supply avg v(vdd) from={settle} to={window}
meas tran thermo avg v(thermo) from={settle} to={window}
let temperature = 27 + (thermo - 1) / 0.01
echo "supply = $&supply"
echo "temperature = $&temperature"
.endc
.end
"""

NAMES = ("reading", "direct", "supply", "temperature")
PROJECT_INCLUDES = ("circuits/riesh.spice", "benches/hall_plate.spice", "benches/fixture.spice")


def parse(text, vdd, temp):
    """The reading and the direct output average from one run's output;
    a missing or garbled line, or a run at other conditions, raises."""
    values = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise procedure.TrimError(f"{name}: {len(found)} lines in the run's output")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise procedure.TrimError(f"{name}: {found[0]!r} is not a number") from None
    if abs(values["supply"] - vdd) > 1e-3:
        raise procedure.TrimError(f"ran at {values['supply']} V, not {vdd} V")
    if abs(values["temperature"] - temp) > 0.1:
        raise procedure.TrimError(f"ran at {values['temperature']} C, not {temp} C")
    return values["reading"], values["direct"]


class SpiceReadings:
    def __init__(self, root, header, netlist, directory, options="", shared=None):
        self.root = root
        self.header = header
        self.netlist = netlist
        self.directory = directory
        self.options = options
        self.shared = shared  # folder of readings kept for other runs, or None
        self.cache = {}

    def read(self, vdd, vref, temp, field_mt, bias, ofs, ibias_scale=1.0, duty=0.5):
        return self._run(vdd, vref, temp, field_mt, bias, ofs, ibias_scale, duty,
                         SETTLE + AVERAGE)[0]

    def check(self, vdd, vref, temp, field_mt, bias, ofs):
        """The reading and the output's own average, from one 7 us run."""
        return self._run(vdd, vref, temp, field_mt, bias, ofs, 1.0, 0.5, CHECK_STOP)

    def _name(self):
        """Name of the reading that is about to be added to the cache."""
        return f"reading_{len(self.cache) + 1:02d}"

    def _run(self, *key):
        if key not in self.cache:
            self.cache[key] = self._simulate(*key) if self.shared is None else self._shared(key)
        return self.cache[key]

    def digest(self, key):
        """Digest of every input of a reading: its conditions, the options,
        this file, the header without its comment and .temp lines, the
        netlist and the files that the deck includes from the project."""
        hashed = hashlib.sha256(repr((key, self.options)).encode())
        included = [os.path.abspath(__file__), self.netlist] + [
            os.path.join(self.root, path) for path in PROJECT_INCLUDES]
        with open(self.header) as handle:
            kept = [line for line in handle
                    if not line.startswith("*") and not line.lower().startswith(".temp")]
        hashed.update("".join(kept).encode())
        for path in included:
            with open(path, "rb") as handle:
                hashed.update(handle.read())
        return hashed.hexdigest()

    def _shared(self, key):
        """A reading from the shared folder, or run here and kept there."""
        os.makedirs(self.shared, exist_ok=True)
        stem = os.path.join(self.shared, self.digest(key))
        with open(stem + ".lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not os.path.exists(stem + ".json"):
                origin = os.path.join(self.directory, self._name())
                values = self._simulate(*key)
                with open(stem + ".json", "w") as handle:
                    json.dump({"origin": origin, "values": list(values)}, handle)
                return values
            try:
                with open(stem + ".json") as handle:
                    kept = json.load(handle)
                values = tuple(float(value) for value in kept["values"])
                origin = str(kept["origin"])
            except (ValueError, KeyError, TypeError) as error:
                raise procedure.TrimError(f"kept reading {stem}.json is garbled: {error}") from None
            if len(values) != 2:
                raise procedure.TrimError(f"kept reading {stem}.json holds {len(values)} values")
        with open(os.path.join(self.directory, self._name() + ".log"), "w") as handle:
            handle.write(f"taken from {origin}, a run of the same inputs\n")
        return values

    def _simulate(self, vdd, vref, temp, field_mt, bias, ofs, ibias_scale, duty, stop):
        name = self._name()
        deck = os.path.join(self.directory, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(
                header=self.header, netlist=self.netlist, options=self.options,
                includes="\n".join(f".include {self.root}/{path}" for path in PROJECT_INCLUDES),
                vdd=vdd, vref=vref, temp=temp, bias=bias, ofs=ofs,
                ibias_scale=ibias_scale, duty=duty,
                field=field_mt * 1e-3, settle=SETTLE, window=SETTLE + AVERAGE,
                last=stop - AVERAGE, stop=stop))
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.directory,
                                capture_output=True, text=True, timeout=900)
        with open(os.path.join(self.directory, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise procedure.TrimError(f"{name}: ngspice exited {result.returncode}")
        try:
            return parse(result.stdout, vdd, temp)
        except procedure.TrimError as error:
            raise procedure.TrimError(f"{name}: {error}") from None


def signoff_environment():
    """Root, header, netlist, run folder, supply, VREF and temperature that
    signoff gives a command bench; a missing or bad entry raises."""
    return (os.getcwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_TEMP"]))


def trimmed(readings):
    """Codes from the trim at 27 C and 3.3 V, and the refusal where the trim
    refused the part, whose codes are then the clamped ones."""
    trim_vref = TRIM_VDD / 2

    def at_trim(field, bias, ofs):
        return readings.read(TRIM_VDD, trim_vref, TRIM_TEMP, field, bias, ofs)

    try:
        return procedure.trim(at_trim, trim_vref, TRIM_VDD), None
    except procedure.TrimRefused as refused:
        return refused.trim, refused


def measure(readings, vdd, vref, temp, corner):
    """Trim at 27 C and 3.3 V, then every figure at the corner. A refused
    part is measured at the clamped codes that the trim chose, and its
    refusal returned beside the figures."""
    trim_vref = TRIM_VDD / 2

    def at_corner(field, bias, ofs):
        return readings.read(vdd, vref, temp, field, bias, ofs)

    codes, refusal = trimmed(readings)

    # at the corner, default and final codes
    zero_default, sens_default = procedure.verify(
        at_corner, procedure.BIAS_DEFAULT, procedure.OFS_ZERO, vdd)
    zero, sens = procedure.verify(at_corner, codes.bias, codes.ofs, vdd)
    checked = direct = None
    if corner == CHECK_CORNER:
        checked, direct = readings.check(vdd, vref, temp, 0.0, codes.bias, codes.ofs)
        procedure.check_reading(checked, vdd)
        procedure.check_reading(direct, vdd)

    # duty at 27 C, IBIAS at the corner
    zero_duty = [procedure.check_reading(
        readings.read(TRIM_VDD, trim_vref, TRIM_TEMP, 0.0, codes.bias, codes.ofs,
                      duty=0.5 + shift), TRIM_VDD) for shift in (-DUTY_SHIFT, DUTY_SHIFT)]
    sens_drift = []
    for scale in (1 - IBIAS_DRIFT, 1 + IBIAS_DRIFT):
        def drifted(field, bias, ofs, scale=scale):
            return readings.read(vdd, vref, temp, field, bias, ofs, ibias_scale=scale)
        sens_drift.append(procedure.verify(drifted, codes.bias, codes.ofs, vdd)[1])

    figures = {
        "accepted": 0 if refusal else 1,
        "bias_code": codes.bias,
        "ofs_code": codes.ofs,
        "offset_27c_mt": codes.offset_mv / procedure.TARGET_MV_PER_MT,
        "sens_untrimmed_mv_per_mt": sens_default,
        "offset_untrimmed_mt": 1000 * (zero_default - vref) / sens_default,
        "sens_mv_per_mt": sens,
        "offset_mt": 1000 * (zero - vref) / sens,
        "offset_duty_mt": [1000 * (moved - trim_vref) / procedure.TARGET_MV_PER_MT
                           for moved in zero_duty],
        "sens_ibias_mv_per_mt": sens_drift,
        "readings": len(readings.cache),
    }
    if checked is not None:
        figures["reading_error_mt"] = 1000 * (checked - direct) / procedure.TARGET_MV_PER_MT
    return figures, refusal


def open_readings(name, options=""):
    """Readings in signoff's run folder with the corner's supply, VREF and
    temperature, or None after saying which entry is missing or bad."""
    try:
        root, header, netlist, directory, vdd, vref, temp = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"{name}: missing or bad environment: {error}", file=sys.stderr)
        return None
    # the configuration's folder, above spec/BENCH/RUN
    shared = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(directory))), "readings")
    return SpiceReadings(root, header, netlist, directory, options, shared), vdd, vref, temp


def main():
    opened = open_readings("trim")
    if opened is None:
        return 2
    readings, vdd, vref, temp = opened
    try:
        figures, refusal = measure(readings, vdd, vref, temp, os.environ.get("SIGNOFF_CORNER"))
    except procedure.TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    report("trim", figures, refusal)
    return 0


def report(name, figures, refusal):
    """Figures as signoff reads them, a refusal's reasons to stderr."""
    if refusal is not None:
        print(f"{name}: refused, measured at the clamped codes: {refusal}", file=sys.stderr)
    for figure, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
