startup bench
* -----------------------------------------------------------------------------
* startup.sp : supply ramp with the choppers running
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 pwl(0 0 2u {vdd})
Brefsrc vrefin 0 v = v(vdd) / 2
Vclk    clkin  0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Vfield  bfield 0 dc 0

.options method=gear
.save v(out)
.tran 1n 25u uic

.control
run
wrdata startup.txt v(out)
.endc
.end
