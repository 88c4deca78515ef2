func bench
* -----------------------------------------------------------------------------
* func.sp : untrimmed sensitivity at -10 and +10 mT, choppers running
* Each field is read over 2 us that start 6 us in, past the 5 us that the
* output takes to settle at the slow corner.
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Vfield  bfield 0 pwl(0 -10m 8u -10m 8.1u 10m)

.options method=gear
.save v(out)
.tran 1n 16u

.control
run
meas tran outneg avg v(out) from=6u to=8u
meas tran outpos avg v(out) from=14u to=16u
let sens = 1000 * (outpos - outneg) / 20
echo "sens_mv_per_mt = $&sens"
.endc
.end
