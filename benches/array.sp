array bench
* -----------------------------------------------------------------------------
* array.sp : chopped offset of the stage array on the plate, held phases
* -----------------------------------------------------------------------------
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/loopcomp.spice
.include $ROOT/benches/hall_plate.spice

* -----------------------------------------------------------------------------
* Supply, reference and field
* -----------------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Rref    vrefin vref 100
Vfield  bfield 0 dc 0

* -----------------------------------------------------------------------------
* Bias sources
* -----------------------------------------------------------------------------
* OTA tail reference, 10 uA into ibn
Iota  vdd   ibota 10u
Rota  vdd   ibota 10meg

* source gate from an eighth-size stage replica, 340 uA a stage
XRr   vdd   sr    0     sky130_fd_pr__res_high_po w=2.5 l=29.6
XMr   cr    vpr   sr    vdd sky130_fd_pr__pfet_g5v0d10v5 W=125 L=2 nf=6 as=36.3 ad=36.3 ps=253.5 pd=253.5
XMrc  vpr   vpcas cr    vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6
Ipr   vpr   0     42.5u
Rpsrc vpr   vpsrc 1k

* on levels from pair replicas, 100 ohm like the level buffers
XRp   vdd   rp    0     sky130_fd_pr__res_high_po w=1 l=29.6
XRpm  rp    rpm   0     sky130_fd_pr__res_high_po w=1 l=19.6
XMpr  pref  pref  rpm   vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.6 L=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
Ipref pref  0     20u
Rpcas pref  vpcas 100
XMnr  nref  nref  rnm   0   sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
XRnm  rnm   rn    0     sky130_fd_pr__res_high_po w=1 l=12.7
XRn   rn    0     0     sky130_fd_pr__res_high_po w=1 l=29.6
Inref vdd   nref  20u
Rncas nref  vncas 100

* off levels, about 0.7 V beyond the on levels
XRpo  vdd   rpo   0     sky130_fd_pr__res_high_po w=1 l=17.2
XMpo  vpoff vpoff rpo   vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=2 as=11.6 ad=11.6 ps=81.16 pd=81.16
Ipoff vpoff 0     20u
XMno  vnoff vnoff rno   0   sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XRno  rno   0     0     sky130_fd_pr__res_high_po w=1 l=13.5
Inoff vdd   vnoff 20u

* chopper gates, each through 100 ohm to its level; the held phase is set by
* making the unused path 1 Tohm
Rpaon  vpcas pa 100
Rpaoff vpoff pa 1e12
Rpbon  vpcas pb 1e12
Rpboff vpoff pb 100
Rnaon  vncas na 100
Rnaoff vnoff na 1e12
Rnbon  vncas nb 1e12
Rnboff vnoff nb 100

* -----------------------------------------------------------------------------
* Array, plate and bias loop
* -----------------------------------------------------------------------------
Xdut   t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vpsrc ng pa pb na nb vpcas vncas vdd 0 stages
Vt1    t1 pt1 0
Vt2    t2 pt2 0
Vt3    t3 pt3 0
Vt4    t4 pt4 0
Vt5    t5 pt5 0
Xplate pt1 pt2 pt3 pt4 pt5 b1 b2 b3 b4 b5 s1 s2 bfield 0 hall_plate
Xota   s1 vref ng ibota pd pdn vdd 0 ota
Vpd    pd    0     0
Vpdn   pdn   0     {vdd}
Xcomp  ng b3 0 loopcomp

.control
op
let hall_a = v(s2) - v(s1)
set phase_a = "$&hall_a"
alter rpaon = 1e12
alter rpaoff = 100
alter rpbon = 100
alter rpboff = 1e12
alter rnaon = 1e12
alter rnaoff = 100
alter rnbon = 100
alter rnboff = 1e12
op
let hall_b = v(s2) - v(s1)
let offset = 1000 * ($phase_a - hall_b) / 2
let plate_ma = 1000 * (i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5))
echo "plate_ma = $&plate_ma"
echo "offset_mv = $&offset"
.endc
.end
