hall bench
* -----------------------------------------------------------------------------
* hall.sp : held-phase Hall gain and plate current at three codes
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

.save v(s2) v(vref) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)

.control

* field sweep in each held phase
dc vfield -10m 10m 10m
let hall  = v(s2) - v(vref)
let plate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
let slope_a  = (hall[2] - hall[0]) / 20m
let offset_a = hall[1]
let plate_a  = plate[1]
echo "slope_a_v_per_t = $&slope_a"
echo "offset_a_v = $&offset_a"
echo "plate_a_a = $&plate_a"

alter vclk dc = 0
dc vfield -10m 10m 10m
let hall  = v(s2) - v(vref)
let plate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
let slope_b  = (hall[2] - hall[0]) / 20m
let offset_b = hall[1]
let plate_b  = plate[1]
echo "slope_b_v_per_t = $&slope_b"
echo "offset_b_v = $&offset_b"
echo "plate_b_a = $&plate_b"

* plate current at codes 0 and 31, phase B, zero field
let high = @vdd[dc]
set high = "$&high"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
op
let plate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
echo "plate_code0_a = $&plate"
alter vb0 dc = $high
alter vb1 dc = $high
alter vb2 dc = $high
alter vb3 dc = $high
alter vb4 dc = $high
op
let plate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
echo "plate_code31_a = $&plate"
.endc
.end
