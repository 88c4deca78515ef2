* -----------------------------------------------------------------------------
* riesh.spice : five-strip Hall front end, top level
* -----------------------------------------------------------------------------

.subckt riesh vdd vss vref ibias clk pd bias0 bias1 bias2 bias3 bias4
+ ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 s1 s2 out

* -----------------------------------------------------------------------------
* Bias and chopper drive
* -----------------------------------------------------------------------------
Xbias ibias ib_ota ib_pre ib_flt ib_dac ib_ofs ib_drv vpcas vpoff vncas
+ vnoff vfp vcn vpsrc pd pdn vdd vss biasgen
Xdac ib_dac bias0 bias1 bias2 bias3 bias4 vpsrc vpcas vdd vss biasdac
Xdrive clk pa pb na nb vfp vpoff vcn vnoff ib_drv pd pdn vdd vss chopdrv

* -----------------------------------------------------------------------------
* Plate bias loop
* -----------------------------------------------------------------------------
Xstages t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vpsrc ng pa pb na nb vpcas vncas vdd vss
+ stages
Xota s1 vref ng ib_ota pd pdn vdd vss ota
Xcomp ng b3 vss loopcomp

* -----------------------------------------------------------------------------
* Signal path
* -----------------------------------------------------------------------------
Xpre s2 fb pout ib_pre pd pdn vdd vss preamp
Xgain pout fb vref vss gainnet
Xofs ib_ofs ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 fb vdd vss ofsdac
Xnet pout pos out vss sallenkey
Xfilt pos out out ib_flt pd pdn vdd vss filteramp

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cws1 s1 vss 30f
Cws2 s2 vss 30f
Cwng ng vss 50f
Cwpout pout vss 30f
Cwfb fb vss 10f
Cwout out vss 50f
Cwvref vref vss 100f

.ends riesh
