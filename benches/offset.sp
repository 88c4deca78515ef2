offset bench
* -----------------------------------------------------------------------------
* offset.sp : untrimmed offset at zero field and each block's share
* -----------------------------------------------------------------------------
* Both held phases are averaged, as chopping does. Each share is referred to
* the field at the nominal gain (S2 volts times the preamplifier's gain of
* 51.2 over 10 mV/mT): the OTA's error at S1, the array's chopped-out offset, the
* preamplifier with the offset DAC at code 32, and the filter's follower.
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 dc {vdd}
Vfield  bfield 0 dc 0

.control
let gain = 51.2
op
let out_a  = v(out) - v(vref)
let s1_a   = v(s1) - v(vref)
let s2_a   = v(s2) - v(s1)
let pout_a = v(xdut.pout) - v(vref)
let filt_a = v(out) - v(xdut.pout)
let ibias_a = v(ibias)
alter vclk dc = 0
op
let out_b  = v(out) - v(vref)
let s1_b   = v(s1) - v(vref)
let s2_b   = v(s2) - v(s1)
let pout_b = v(xdut.pout) - v(vref)
let filt_b = v(out) - v(xdut.pout)

let total    = 100 * (op1.out_a + out_b) / 2
let ota      = 100 * op1.gain * (op1.s1_a + s1_b) / 2
let array    = 100 * op1.gain * (op1.s2_a + s2_b) / 2
let preamp   = 100 * (op1.pout_a + pout_b) / 2 - ota - array
let filter   = 100 * (op1.filt_a + filt_b) / 2
echo "untrimmed_mt = $&total"
echo "ota_mt = $&ota"
echo "array_mt = $&array"
echo "preamp_mt = $&preamp"
echo "filter_mt = $&filter"
echo "ibias_v = $&op1.ibias_a"
.endc
.end
