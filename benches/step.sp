step bench
* -----------------------------------------------------------------------------
* step.sp : 10 mT field step, choppers running
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Vfield  bfield 0 pwl(0 0 4u 0 4.01u 10m)

.options method=gear
.save v(out)
.tran 1n 12u

.control
run
wrdata step.txt v(out)
.endc
.end
