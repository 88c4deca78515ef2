func bench
* -----------------------------------------------------------------------------
* func.sp : untrimmed sensitivity at -10 and +10 mT, choppers running
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Vfield  bfield 0 pwl(0 -10m 6u -10m 6.1u 10m)

.options method=gear
.save v(out)
.tran 1n 12u

.control
run
meas tran outneg avg v(out) from=4u to=6u
meas tran outpos avg v(out) from=10u to=12u
let sens = 1000 * (outpos - outneg) / 20
echo "sens_mv_per_mt = $&sens"
.endc
.end
