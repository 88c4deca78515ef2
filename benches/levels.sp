levels bench
* -----------------------------------------------------------------------------
* levels.sp : chopper levels between held and running CLK, and their kicks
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
.save v(xdut.vpcas) v(xdut.vncas) v(xdut.vpoff) v(xdut.vnoff)
+ v(xdut.vfp) v(xdut.vcn) v(xdut.xdrive.vcp) v(xdut.xdrive.vfn)
.tran 1n 10u

.control
run

* average shift of the quiet on levels
meas tran pheld avg v(xdut.vpcas) from=3u to=4u
meas tran prun  avg v(xdut.vpcas) from=8u to=10u
meas tran nheld avg v(xdut.vncas) from=3u to=4u
meas tran nrun  avg v(xdut.vncas) from=8u to=10u
let pshift = 1000 * abs(prun - pheld)
let nshift = 1000 * abs(nrun - nheld)
echo "shift_mv = $&pshift"
echo "shift_mv = $&nshift"

* peak deviation of each on level from its held value, running
foreach level xdut.vpcas xdut.vncas xdut.vfp xdut.vcn
  meas tran held avg v($level) from=3u to=4u
  meas tran high max v($level) from=8u to=10u
  meas tran low  min v($level) from=8u to=10u
  let kick = 1000 * max(abs(high - held), abs(held - low))
  echo "$level kick $&kick mV"
  echo "kick_mv = $&kick"
end

* the same for the off levels and the off followers' gates vcp and vfn
foreach level xdut.vpoff xdut.vnoff xdut.xdrive.vcp xdut.xdrive.vfn
  meas tran held avg v($level) from=3u to=4u
  meas tran high max v($level) from=8u to=10u
  meas tran low  min v($level) from=8u to=10u
  let kick = 1000 * max(abs(high - held), abs(held - low))
  echo "$level kick $&kick mV"
  echo "off_kick_mv = $&kick"
end
.endc
.end
