chop bench
* -----------------------------------------------------------------------------
* chop.sp : chopping ripple, plate current and S1 through the edges
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Vfield  bfield 0 dc 0

.options method=gear
* The run starts from a held phase. The array and the preamplifier settle
* within 2 us; the filter then still settles a step of the chopped array
* offset times the gain for 4 us more, a slow tail that measure.py takes out
* of the ripple with a running one-period mean. It reads the last eight
* periods.
.save v(out) v(s1) v(vref) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)
.tran 0.5n 4u

.control
run
let iplate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
wrdata chop.txt v(out) v(s1) v(vref) iplate
.endc
.end
