* -----------------------------------------------------------------------------
* chopdrv.spice : current-ramped make-before-break chopper gate driver
* -----------------------------------------------------------------------------
*
* Each line ramps from a switched current source and is caught by a source
* follower at its level, so the line charge goes to the rails and no level
* carries it. The on followers' gates come from biasgen, whose buffers close
* their loops through replicas of them on vpcas and vncas.

* -----------------------------------------------------------------------------
* PMOS pair gate line
* -----------------------------------------------------------------------------
.subckt chopdrv_pline line sink_on src_off vbn vbp vfloor vceil vdd vss

* ramp down, 201 uA at tt into about 0.8 pF of line
XMs     line    vbn     ss      vss  sky130_fd_pr__nfet_g5v0d10v5 W=84  L=1   nf=2 as=24.36 ad=24.36 ps=169.16 pd=169.16
XMse    ss      sink_on vss     vss  sky130_fd_pr__nfet_g5v0d10v5 W=40  L=0.5 nf=1 as=11.6  ad=11.6  ps=80.58  pd=80.58
* floor at vpcas, five times the replica's current in five times its width
XMf     vdd     vfloor  line    vss  sky130_fd_pr__nfet_g5v0d10v5 W=49  L=1   nf=2 as=14.21 ad=14.21 ps=99.16  pd=99.16

* ramp up, 172 uA at tt; the enable switch takes part of the copy's drive
XMq     line    vbp     sq      vdd  sky130_fd_pr__pfet_g5v0d10v5 W=170 L=1   nf=4 as=49.3  ad=49.3  ps=342.32 pd=342.32
XMqe    sq      src_off vdd     vdd  sky130_fd_pr__pfet_g5v0d10v5 W=80  L=0.5 nf=2 as=23.2  ad=23.2  ps=161.16 pd=161.16
* ceiling near vpoff, in a well of its own on the line as its replica is on
* vpoff; with both wells at VDD the body effect pinned vcp near ground at 3.0 V
* and -40 C, below its sink's saturation voltage
XMc     vss     vceil   line    line sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=4 as=46.4  ad=46.4  ps=322.32 pd=322.32

* wire
Cwss    ss      vss     2f
Cwsq    sq      vss     5f

.ends chopdrv_pline

* -----------------------------------------------------------------------------
* NMOS pair gate line
* -----------------------------------------------------------------------------
.subckt chopdrv_nline line src_off sink_on vbn vbp vfloor vceil vdd vss

* ramp up, 85 uA at tt into about 0.5 pF of line
XMq     line    vbp     sq      vdd  sky130_fd_pr__pfet_g5v0d10v5 W=75  L=1   nf=2 as=21.75 ad=21.75 ps=151.16 pd=151.16
XMqe    sq      src_off vdd     vdd  sky130_fd_pr__pfet_g5v0d10v5 W=80  L=0.5 nf=2 as=23.2  ad=23.2  ps=161.16 pd=161.16
* ceiling at vncas, at the replica's current density and L 0.5 for a small
* gate on vcn, in a well of its own on the line, which keeps the body effect
* off the follower at 3.6 V
XMc     vss     vceil   line    line sky130_fd_pr__pfet_g5v0d10v5 W=48  L=0.5 nf=2 as=13.92 ad=13.92 ps=97.16  pd=97.16

* ramp down, 102 uA at tt
XMs     line    vbn     ss      vss  sky130_fd_pr__nfet_g5v0d10v5 W=40  L=1   nf=2 as=11.6  ad=11.6  ps=81.16  pd=81.16
XMse    ss      sink_on vss     vss  sky130_fd_pr__nfet_g5v0d10v5 W=40  L=0.5 nf=1 as=11.6  ad=11.6  ps=80.58  pd=80.58
* floor near vnoff
XMf     vdd     vfloor  line    vss  sky130_fd_pr__nfet_g5v0d10v5 W=28  L=1   nf=2 as=8.12  ad=8.12  ps=57.16  pd=57.16

* wire
Cwss    ss      vss     2f
Cwsq    sq      vss     5f

.ends chopdrv_nline

* -----------------------------------------------------------------------------
* Driver
* -----------------------------------------------------------------------------
.subckt chopdrv clk pa pb na nb vfp vpoff vcn vnoff ib pd pdn vdd vss

* ramp and delay bias from 10 uA
XMbn      ib        ib        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=1   nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMbnp     vbp       ib        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=1   nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMbp      vbp       vbp       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=1   nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XCbn      ib        vss       sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCbp      vbp       vdd       sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* -----------------------------------------------------------------------------
* Off follower gates
* -----------------------------------------------------------------------------
* diode replicas at about the lines' current density, each decoupled to its
* level; the off level only has to hold the off pair devices below threshold
XMrcp     vcp       vcp       vpoff     vpoff sky130_fd_pr__pfet_g5v0d10v5 W=16  L=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMicp     vcp       ib        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 W=3.6 L=1   nf=1 as=1.04 ad=1.04 ps=7.78  pd=7.78
XMrfn     vfn       vfn       vnoff     vss  sky130_fd_pr__nfet_g5v0d10v5 W=2.8 L=1   nf=1 as=0.81 ad=0.81 ps=6.18  pd=6.18
XMifn     vfn       vbp       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 W=5.5 L=1   nf=1 as=1.6  ad=1.6  ps=11.58 pd=11.58
* Ccp 5 pF, as the PMOS ceilings' gates also see their lines through their
* wells
XCcp      vcp       vpoff     sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCfn      vfn       vnoff     sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* -----------------------------------------------------------------------------
* Clock input
* -----------------------------------------------------------------------------
* small, a light load on CLK
XMin_n    clk_n     clk       vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XMin_p    clk_n     clk       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMbuf_n   clk_buf   clk_n     vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMbuf_p   clk_buf   clk_n     vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* -----------------------------------------------------------------------------
* Turn-off delay
* -----------------------------------------------------------------------------
* Each edge charges 22 fF through a long switch and a poly resistor, with a
* 5 uA copy of IBIAS beside the resistor, and the sense inverter trips near
* half the supply. The RC part alone shortens with VDD through the switch's
* overdrive and the current part lengthens with it, so together they hold
* the delay over supply, while the switch's channel resistance rises with
* temperature as the pair devices' gm/I falls. The rectified offset of the
* pairs' threshold mismatch then stays near its 27 C, 3.3 V value. The NMOS
* path is longer, which balances the rise and fall delays.
XMdp      dp        vbp       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=1   nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XRdp      vdd       dp        vss  sky130_fd_pr__res_high_po w=0.35 l=64
XMdpe     clk_rc    clk_n     dp        vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=1.45 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
XMdne     clk_rc    clk_n     dn        vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2.3 nf=1 as=0.15 ad=0.15 ps=1.58  pd=1.58
XMdn      dn        ib        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XRdn      dn        vss       vss  sky130_fd_pr__res_high_po w=0.35 l=86
XCdelay   clk_rc    vss       sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
* long channels hold the crowbar current on the slow ramp
XMsense_n late_n    clk_rc    vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
XMsense_p late_n    clk_rc    vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=1   nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMlate_n  clk_late  late_n    vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XMlate_p  clk_late  late_n    vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* phase A, on at the rise, off late
XMnor_na  a_gate_n  clk_buf   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XMnor_nb  a_gate_n  clk_late  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XMnor_pa  nor_mid   clk_buf   vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMnor_pb  a_gate_n  clk_late  nor_mid   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMpha_n   phase_a   a_gate_n  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMpha_p   phase_a   a_gate_n  vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMphan_n  phase_a_n phase_a   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMphan_p  phase_a_n phase_a   vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* phase B, on at the fall, off late
XMnand_na nand_mid  clk_buf   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMnand_nb b_gate    clk_late  nand_mid  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMnand_pa b_gate    clk_buf   vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMnand_pb b_gate    clk_late  vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMphbn_n  phase_b_n b_gate    vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMphbn_p  phase_b_n b_gate    vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMphb_n   phase_b   phase_b_n vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMphb_p   phase_b   phase_b_n vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* -----------------------------------------------------------------------------
* Current source enables
* -----------------------------------------------------------------------------
* Every ramp source switches on fast and off over about 2 ns, so a follower
* that carried its current hands the line over gradually: a line neither
* jumps at the start of a ramp nor leaves its pair device's source node fast.
* The rising gates have a weak pull-down and the falling ones a weak pull-up.
XMas_n    a_sink    phase_a_n vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
XMas_p    a_sink    phase_a_n vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMaq_n    a_src     phase_a_n vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMaq_p    a_src     phase_a_n vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XMans_n   an_sink   phase_a   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5 nf=1 as=0.41 ad=0.41 ps=3.38  pd=3.38
XMans_p   an_sink   phase_a   vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XManq_n   an_src    phase_a   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XManq_p   an_src    phase_a   vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=0.5 nf=1 as=0.81 ad=0.81 ps=6.18  pd=6.18
XMbs_n    b_sink    phase_b_n vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
XMbs_p    b_sink    phase_b_n vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMbq_n    b_src     phase_b_n vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMbq_p    b_src     phase_b_n vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XMbns_n   bn_sink   phase_b   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5 nf=1 as=0.41 ad=0.41 ps=3.38  pd=3.38
XMbns_p   bn_sink   phase_b   vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMbnq_n   bn_src    phase_b   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58  pd=8.58
XMbnq_p   bn_src    phase_b   vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=0.5 nf=1 as=0.81 ad=0.81 ps=6.18  pd=6.18

* -----------------------------------------------------------------------------
* Gate lines
* -----------------------------------------------------------------------------
* PMOS lines sink in their phase; NMOS lines source in theirs
Xpa       pa        a_sink    a_src     ib vbp vfp vcp vdd vss chopdrv_pline
Xpb       pb        b_sink    b_src     ib vbp vfp vcp vdd vss chopdrv_pline
Xna       na        an_src    an_sink   ib vbp vfn vcn vdd vss chopdrv_nline
Xnb       nb        bn_src    bn_sink   ib vbp vfn vcn vdd vss chopdrv_nline

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* The ramp sources and the off followers' gates go to the rails that turn them
* off, and the lines park with their pair devices off. A held CLK leaves the
* logic static.
XMxib     ib        pd        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
XMxvbp    vbp       pdn       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
XMxvcp    vcp       pdn       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
XMxvfn    vfn       pd        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
* line switches add about 2 fF to lines of 0.5 to 0.8 pF
XMxpa     pa        pdn       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XMxpb     pb        pdn       vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
XMxna     na        pd        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58
XMxnb     nb        pd        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58  pd=2.58

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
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
Cwvcp     vcp       vss       10f
Cwvfn     vfn       vss       10f
Cwvbp     vbp       vss       10f
Cwib      ib        vss       10f

.ends chopdrv
