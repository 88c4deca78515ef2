noise bench
* -----------------------------------------------------------------------------
* noise.sp : input-referred noise at 100 kHz, choppers held, an estimate
* -----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is the unchopped .noise of
* phase A. The input source is the field, so inoise is in T/rtHz. Each
* device's share at the output is referred to S2 by the field's gains to OUT
* and to S2 at the same frequency.
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 dc {vdd}
Vfield  bfield 0 dc 0 ac 1

.control
ac lin 1 100k 100k
let out_gain = mag(v(out))
let s2_gain  = mag(v(s2))
echo "$&out_gain $&s2_gain" > noise_gain.txt

noise v(out) vfield lin 1 100k 100k 1
setplot noise1
let density = 1e9 * inoise_spectrum
echo "nt_per_rthz = $&density"
set filetype = ascii
write noise.raw all
.endc
.end
