idd bench
* -----------------------------------------------------------------------------
* idd.sp : supply current with the choppers running, plate included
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
.save i(vdd)
.tran 1n 5u

.control
run
meas tran current avg i(vdd) from=3u to=5u
let ma = -1000 * current
echo "ma = $&ma"
.endc
.end
