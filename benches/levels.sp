levels bench
* -----------------------------------------------------------------------------
* levels.sp : shift of the chopper on levels between held and running CLK
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 31
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 pulse(0 {vdd} 4u 5n 5n 120n 250n)
Vfield  bfield 0 dc 0

.options method=gear
.save v(xdut.vpcas) v(xdut.vncas)
.tran 1n 10u

.control
run
meas tran pheld avg v(xdut.vpcas) from=3u to=4u
meas tran prun  avg v(xdut.vpcas) from=8u to=10u
meas tran nheld avg v(xdut.vncas) from=3u to=4u
meas tran nrun  avg v(xdut.vncas) from=8u to=10u
let pshift = 1000 * abs(prun - pheld)
let nshift = 1000 * abs(nrun - nheld)
echo "shift_mv = $&pshift"
echo "shift_mv = $&nshift"
.endc
.end
