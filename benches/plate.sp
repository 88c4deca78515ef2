plate bench
* -----------------------------------------------------------------------------
* plate.sp : plate current, Hall gain and switching loss from blocks
* -----------------------------------------------------------------------------
* The preamplifier and its gain network stay on S2 as its load, because their
* input (6 to 9 pF from 1 to 50 MHz) moves the chopped average at S2. With
* only the wire load the switching loss read 1.65% against 1.90% at tt.
.include ../circuits/biasgen.spice
.include ../circuits/levelbuf.spice
.include ../circuits/biasdac.spice
.include ../circuits/chopdrv.spice
.include ../circuits/stages.spice
.include ../circuits/ota.spice
.include ../circuits/loopcomp.spice
.include ../circuits/preamp.spice
.include ../circuits/gainnet.spice
.include $ROOT/benches/hall_plate.spice

.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
.param bias_code = 16

* -----------------------------------------------------------------------------
* Supply, references, clock and field
* -----------------------------------------------------------------------------
Vdd     vdd    0     {vdd}
Vrefsrc vrefin 0     {vref}
Rref    vrefin vref  100
Ibias   vdd    ibias 10u
Ribias  vdd    ibias 10meg
Vclk    clkin  0     dc {vdd} pulse(0 {vdd} 0 5n 5n 120n 250n)
Rclk    clkin  clk   50
Vpd     pdin   0     0
Rpd     pdin   pd    1k
Vfield  bfield 0     dc 0

* -----------------------------------------------------------------------------
* Bias code pins through 1 kohm
* -----------------------------------------------------------------------------
Vb0 bias0in 0 {vdd * bit(bias_code, 0)}
Vb1 bias1in 0 {vdd * bit(bias_code, 1)}
Vb2 bias2in 0 {vdd * bit(bias_code, 2)}
Vb3 bias3in 0 {vdd * bit(bias_code, 3)}
Vb4 bias4in 0 {vdd * bit(bias_code, 4)}
Rb0 bias0in bias0 1k
Rb1 bias1in bias1 1k
Rb2 bias2in bias2 1k
Rb3 bias3in bias3 1k
Rb4 bias4in bias4 1k

* -----------------------------------------------------------------------------
* Bias, chopper drive and plate bias loop, as in riesh
* -----------------------------------------------------------------------------
Xbias ibias ib_ota ib_pre ib_flt ib_dac ib_ofs ib_drv vpcas vpoff vncas
+ vnoff vfp vcn vpsrc pd pdn vdd 0 biasgen
Xdac ib_dac bias0 bias1 bias2 bias3 bias4 vpsrc vpcas vdd 0 biasdac
Xdrive clk pa pb na nb vfp vpoff vcn vnoff ib_drv pd pdn vdd 0 chopdrv
Xstages t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vpsrc ng pa pb na nb vpcas vncas vdd 0
+ stages
Xota s1 vref ng ib_ota pd pdn vdd 0 ota
Xcomp ng b3 0 loopcomp

* load on S2
Xpre s2 fb pout ib_pre pd pdn vdd 0 preamp
Xgain pout fb vref 0 gainnet

* loads on the bias outputs of the blocks left out, as in the loop bench
Rflt ib_flt 0 80k
Rofs ib_ofs 0 80k

* top level wire estimates
Cws1   s1   0 30f
Cws2   s2   0 30f
Cwng   ng   0 50f
Cwpout pout 0 30f
Cwfb   fb   0 10f
Cwvref vref 0 100f

* -----------------------------------------------------------------------------
* Plate
* -----------------------------------------------------------------------------
Vt1 t1 pt1 0
Vt2 t2 pt2 0
Vt3 t3 pt3 0
Vt4 t4 pt4 0
Vt5 t5 pt5 0
Xplate pt1 pt2 pt3 pt4 pt5 b1 b2 b3 b4 b5 s1 s2 bfield 0 hall_plate

.options method=gear

.control
save v(s2) v(vref) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)

* held phases, field sweep over +-20 mT
dc vfield -20m 20m 10m
let hall  = v(s2) - v(vref)
let plate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
wrdata plate_a.txt hall plate
alter vclk dc = 0
dc vfield -20m 20m 10m
let hall  = v(s2) - v(vref)
let plate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
wrdata plate_b.txt hall plate

* plate current at codes 0 and 31, phase B, zero field
let high = @vdd[dc]
set high = "$&high"
let code = @vb0[dc]
set code0 = "$&code"
let code = @vb1[dc]
set code1 = "$&code"
let code = @vb2[dc]
set code2 = "$&code"
let code = @vb3[dc]
set code3 = "$&code"
let code = @vb4[dc]
set code4 = "$&code"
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

* choppers running at the deck's code, each field from its operating point
alter vb0 dc = $code0
alter vb1 dc = $code1
alter vb2 dc = $code2
alter vb3 dc = $code3
alter vb4 dc = $code4
alter vfield dc = -10m
tran 1n 1.5u
wrdata plate_negative.txt v(s2) v(vref)
alter vfield dc = 10m
tran 1n 1.5u
wrdata plate_positive.txt v(s2) v(vref)
.endc
.end
