noise bench
* -----------------------------------------------------------------------------
* noise.sp : input-referred noise at 100 kHz, choppers held, an estimate
* -----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is the unchopped .noise of
* phase A. The input source is the field, so inoise is in T/rtHz.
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
noise v(out) vfield lin 1 100k 100k
setplot noise1
let density = 1e9 * inoise_spectrum
echo "nt_per_rthz = $&density"
.endc
.end
