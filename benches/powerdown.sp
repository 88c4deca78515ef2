powerdown bench
* -----------------------------------------------------------------------------
* powerdown.sp : supply current with PD high, CLK held low then high
* -----------------------------------------------------------------------------
* The channel runs from its operating point until PD rises at 0.5 us. The
* current is read at the VDD pin, without the IBIAS reference, over the last
* microsecond of 10 us, once the rails have discharged what PD switched off.
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32
.param pd_start  = 0
.param pd_edge   = 0.5u

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 dc 0
Vfield  bfield 0 dc 0

.options method=gear
.save i(vpin) v(out) v(vref) v(vdd)
.tran 10n 10u

.control
run
meas tran current avg i(vpin) from=9u to=10u
meas tran out_average avg v(out) from=9u to=10u
let supply_ua = 1e6 * current
let out_mv = 1000 * (out_average - v(vref)[0])
echo "supply_ua = $&supply_ua"
echo "out_mv = $&out_mv"

* CLK held high
let supply = v(vdd)[0]
alter vclk dc = $&supply
run
meas tran current avg i(vpin) from=9u to=10u
let supply_ua = 1e6 * current
echo "supply_ua = $&supply_ua"
.endc
.end
