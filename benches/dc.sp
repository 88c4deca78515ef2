dc bench
* -----------------------------------------------------------------------------
* dc.sp : static transfer over +-20 mT in each held phase
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 dc {vdd}
Vfield  bfield 0 dc 0

.save v(out)

.control
dc vfield -20m 20m 2m
wrdata dc_a.txt v(out)
alter vclk dc = 0
dc vfield -20m 20m 2m
wrdata dc_b.txt v(out)
.endc
.end
