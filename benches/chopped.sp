chopped bench
* -----------------------------------------------------------------------------
* chopped.sp : switching loss at S2 and ripple at the preamplifier
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Vfield  bfield 0 pwl(0 -10m 3.5u -10m 3.6u 10m)

.options method=gear
.save v(s2) v(vref) v(xdut.pout) v(out) v(clk)
.tran 1n 7u

.control
run
wrdata chopped.txt v(s2) v(vref) v(xdut.pout) v(out) v(clk)
.endc
.end
