* -----------------------------------------------------------------------------
* chopdrv.spice : make-before-break chopper gate driver
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* PMOS pair gate line
* -----------------------------------------------------------------------------
.subckt chopdrv_pline line on on_n vcas voff vdd vss

* on leg to vcas
* NMOS-heavy, as vdd - vcas holds steady over supply
XMon_n    sw_on     on        vcas      vss       sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=3 as=17.4 ad=17.4 ps=121.74 pd=121.74
XMon_p    sw_on     on_n      vcas      vdd       sky130_fd_pr__pfet_g5v0d10v5 w=30  l=0.5 nf=2 as=8.7  ad=8.7  ps=61.16  pd=61.16
* Short segments put half the resistance in the heads, which carry no
* temperature coefficient and a smaller corner spread. The on leg has half
* the off leg's resistance, so the line turning on is near vcas before its
* partner turns off.
XRon1     sw_on     on_mid1   vss       sky130_fd_pr__res_high_po w=1.38 l=0.73
XRon2     on_mid1   on_mid2   vss       sky130_fd_pr__res_high_po w=1.38 l=0.73
XRon3     on_mid2   line      vss       sky130_fd_pr__res_high_po w=1.38 l=0.73

* off leg to voff
* wide, so the poly sets the edge
XMoff     sw_off    on        voff      vdd       sky130_fd_pr__pfet_g5v0d10v5 w=60  l=0.5 nf=3 as=17.4 ad=17.4 ps=121.74 pd=121.74
XRoff1    sw_off    off_mid1  vss       sky130_fd_pr__res_high_po w=0.69 l=0.73
XRoff2    off_mid1  off_mid2  vss       sky130_fd_pr__res_high_po w=0.69 l=0.73
XRoff3    off_mid2  line      vss       sky130_fd_pr__res_high_po w=0.69 l=0.73

* wire
Cwon      sw_on     vss       5f
Cwoff     sw_off    vss       5f

.ends chopdrv_pline

* -----------------------------------------------------------------------------
* NMOS pair gate line
* -----------------------------------------------------------------------------
.subckt chopdrv_nline line on on_n vcas voff vdd vss

* on leg to vcas
* The NMOS switch has no overdrive at vncas near 1.8 V and 3.0 V, so the
* 60 um PMOS carries the end of the edge.
XMon_n    sw_on     on        vcas      vss       sky130_fd_pr__nfet_g5v0d10v5 w=20  l=0.5 nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58
XMon_p    sw_on     on_n      vcas      vdd       sky130_fd_pr__pfet_g5v0d10v5 w=60  l=0.5 nf=3 as=17.4 ad=17.4 ps=121.74 pd=121.74
* 0.5 um segments, heads carry half as in the PMOS line
* wider ones took the turn-on edge under 3 ns at fast
XRon1     sw_on     on_mid1   vss       sky130_fd_pr__res_high_po w=0.5  l=0.5
XRon2     on_mid1   on_mid2   vss       sky130_fd_pr__res_high_po w=0.5  l=0.5
XRon3     on_mid2   line      vss       sky130_fd_pr__res_high_po w=0.5  l=0.5

* off leg to voff
XMoff     sw_off    on_n      voff      vss       sky130_fd_pr__nfet_g5v0d10v5 w=20  l=0.5 nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58
* longer, the off edge ends where the gate capacitance is small
XRoff1    sw_off    off_mid1  vss       sky130_fd_pr__res_high_po w=0.35 l=0.65
XRoff2    off_mid1  off_mid2  vss       sky130_fd_pr__res_high_po w=0.35 l=0.65
XRoff3    off_mid2  line      vss       sky130_fd_pr__res_high_po w=0.35 l=0.65

* wire
Cwon      sw_on     vss       5f
Cwoff     sw_off    vss       5f

.ends chopdrv_nline

* -----------------------------------------------------------------------------
* Driver
* -----------------------------------------------------------------------------
.subckt chopdrv clk pa pb na nb vpcas vpoff vncas vnoff vdd vss

* clock input
* small, a light load on CLK
XMin_n    clk_n     clk       vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58   pd=4.58
XMin_p    clk_n     clk       vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58
XMbuf_n   clk_buf   clk_n     vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58
XMbuf_p   clk_buf   clk_n     vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58  pd=16.58

* turn-off delay
* poly and MIM, so the delay tracks the line edges
* l 30 with the quicker on legs, a longer overlap costs chopped gain at 3.0 V
XRdelay   clk_buf   clk_rc    vss       sky130_fd_pr__res_high_po w=1 l=30
XCdelay   clk_rc    vss       sky130_fd_pr__cap_mim_m3_1 w=10 l=20
* long channels hold the crowbar current on the slow ramp
XMsense_n late_n    clk_rc    vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   nf=1 as=0.29 ad=0.29 ps=2.58   pd=2.58
XMsense_p late_n    clk_rc    vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=2   l=1   nf=1 as=0.58 ad=0.58 ps=4.58   pd=4.58
XMlate_n  clk_late  late_n    vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58   pd=4.58
XMlate_p  clk_late  late_n    vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58

* phase A, on at the rise, off late
* 8/16 um drivers, quick beside the 4 ns line edges
XMnor_na  a_gate_n  clk_buf   vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58   pd=4.58
XMnor_nb  a_gate_n  clk_late  vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58   pd=4.58
XMnor_pa  nor_mid   clk_buf   vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58  pd=16.58
XMnor_pb  a_gate_n  clk_late  nor_mid   vdd       sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58  pd=16.58
XMpha_n   phase_a   a_gate_n  vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58  pd=16.58
XMpha_p   phase_a   a_gate_n  vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58  pd=32.58
XMphan_n  phase_a_n phase_a   vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58  pd=16.58
XMphan_p  phase_a_n phase_a   vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58  pd=32.58

* phase B, on at the fall, off late
XMnand_na nand_mid  clk_buf   vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58
XMnand_nb b_gate    clk_late  nand_mid  vss       sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58
XMnand_pa b_gate    clk_buf   vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58
XMnand_pb b_gate    clk_late  vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58
XMphbn_n  phase_b_n b_gate    vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58  pd=16.58
XMphbn_p  phase_b_n b_gate    vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58  pd=32.58
XMphb_n   phase_b   phase_b_n vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58  pd=16.58
XMphb_p   phase_b   phase_b_n vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58  pd=32.58

* gate lines
Xpa       pa        phase_a   phase_a_n vpcas     vpoff     vdd       vss       chopdrv_pline
Xpb       pb        phase_b   phase_b_n vpcas     vpoff     vdd       vss       chopdrv_pline
Xna       na        phase_a   phase_a_n vncas     vnoff     vdd       vss       chopdrv_nline
Xnb       nb        phase_b   phase_b_n vncas     vnoff     vdd       vss       chopdrv_nline

* wire
Cwclk_n   clk_n     vss       2f
Cwclk_buf clk_buf   vss       5f
Cwclk_rc  clk_rc    vss       2f
Cwlate_n  late_n    vss       2f
Cwlate    clk_late  vss       5f
Cwa_gate  a_gate_n  vss       3f
Cwb_gate  b_gate    vss       3f
Cwpha     phase_a   vss       20f
Cwphan    phase_a_n vss       20f
Cwphb     phase_b   vss       20f
Cwphbn    phase_b_n vss       20f

.ends chopdrv
