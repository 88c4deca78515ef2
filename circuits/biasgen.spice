* -----------------------------------------------------------------------------
* biasgen.spice : bias currents and chopper gate levels
* -----------------------------------------------------------------------------

.subckt biasgen ibias ib_ota ib_pre ib_flt ib_dac ib_ofs ib_drv vpcas vpoff
+ vncas vnoff vfp vcn vpsrc pd pdn vdd vss

* -----------------------------------------------------------------------------
* Input mirror
* -----------------------------------------------------------------------------
* stacked diodes hold the copy at the input's drain voltage
* ibias sits at two gate voltages, 2.3 V at 3.0 V and -40 C
XMinc ibias  ibias  nin    vss  sky130_fd_pr__nfet_g5v0d10v5 W=40  L=1   nf=2 as=11.6  ad=11.6  ps=81.16 pd=81.16
XMin  nin    nin    vss    vss  sky130_fd_pr__nfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMnpc pc     ibias  ncp    vss  sky130_fd_pr__nfet_g5v0d10v5 W=40  L=1   nf=2 as=11.6  ad=11.6  ps=81.16 pd=81.16
XMnp  ncp    nin    vss    vss  sky130_fd_pr__nfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58

* -----------------------------------------------------------------------------
* Output mirror
* -----------------------------------------------------------------------------
* Rpc sets 0.3 V across every mirror device, so the copies hold 0.1%
* from 0.7 to 1.2 V
XMpd  pd1    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMpdc pg     pc     pd1    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XRpc  pg     pc     vss    sky130_fd_pr__res_high_po w=1 l=91

XMo1  po1    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo1c ib_ota pc     po1    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo2  po2    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo2c ib_pre pc     po2    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo3  po3    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo3c ib_flt pc     po3    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo5  po5    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo5c ib_dac pc     po5    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo6  po6    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo6c ib_ofs pc     po6    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo7  po7    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo7c ib_bp  pc     po7    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo8  po8    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo8c ib_bn  pc     po8    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo9  po9    pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=4   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XMo9c ib_drv pc     po9    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20  L=1   nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58

* -----------------------------------------------------------------------------
* PMOS on level
* -----------------------------------------------------------------------------
* Rp      20 times the stage degeneration at a twentieth of its current
* Rpm     balances source and pair margin between slow and slow_cold
* Mpr     pair device over 100 in W/L, five times its current density,
*         L 2 for 3.4 mV threshold sigma, common to all five stacks
XRp   vdd    rp     vss    sky130_fd_pr__res_high_po w=1 l=29.6
XRpm  rp     rpm    vss    sky130_fd_pr__res_high_po w=1 l=1.8
XMpr  pref   pref   rpm    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=6.4 L=2   nf=1 as=1.86  ad=1.86  ps=13.38 pd=13.38
XMps  pref   nin    vss    vss  sky130_fd_pr__nfet_g5v0d10v5 W=40  L=4   nf=2 as=11.6  ad=11.6  ps=81.16 pd=81.16

* -----------------------------------------------------------------------------
* NMOS on level
* -----------------------------------------------------------------------------
* Rn      20 times the stage degeneration at a twentieth of its current
* Rnm     balances sink and pair margin between slow and slow_cold
* Mnr     pair device over 100 in W/L, five times its current density,
*         L 2.2 for 3.5 mV threshold sigma, common to all five stacks
XMns  nref   pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=40  L=4   nf=2 as=11.6  ad=11.6  ps=81.16 pd=81.16
XMnr  nref   nref   rnm    vss  sky130_fd_pr__nfet_g5v0d10v5 W=2.64 L=2.2 nf=1 as=0.77  ad=0.77  ps=5.86  pd=5.86
XRnm  rnm    rn     vss    sky130_fd_pr__res_high_po w=1 l=3.5
XRn   rn     vss    vss    sky130_fd_pr__res_high_po w=1 l=29.6

* -----------------------------------------------------------------------------
* Buffers
* -----------------------------------------------------------------------------
* Each buffer drives the gate line of the driver's followers (vfp, vcn), and
* a replica follower at their current density closes its loop on the quiet
* level, so the lines settle where vpcas and vncas are and never touch them.
* replicas  40 uA at their followers' current density. The NMOS one is at
*           L 1 for 2 to 3 mV of threshold sigma against the lines; the
*           PMOS one and its followers are at L 0.5, a quarter of the gate
*           area on vcn, which kicked 10 mV at L 1; it sits in a well on its
*           source, as its followers do
Xbp   pref   vpcas  vfp    ib_bp  vdd    pdn    vdd    vss    levelbuf
XMfr  vdd    vfp    vpcas  vss  sky130_fd_pr__nfet_g5v0d10v5 W=10  L=1   nf=1 as=2.9   ad=2.9   ps=20.58 pd=20.58
XMfrs vpcas  nin    vss    vss  sky130_fd_pr__nfet_g5v0d10v5 W=80  L=4   nf=4 as=23.2  ad=23.2  ps=162.32 pd=162.32
Xbn   nref   vncas  vcn    ib_bn  vss    pdn    vdd    vss    levelbuf
XMcr  vss    vcn    vncas  vncas sky130_fd_pr__pfet_g5v0d10v5 W=24  L=0.5 nf=1 as=6.96  ad=6.96  ps=48.58 pd=48.58
XMcrs vncas  pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=80  L=4   nf=4 as=23.2  ad=23.2  ps=162.32 pd=162.32
* quiet levels  5 pF each, their follower's pole stays at about four times
*               the buffer's unity gain
XCqp  vpcas  vdd    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCqn  vncas  vss    sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* -----------------------------------------------------------------------------
* Off levels
* -----------------------------------------------------------------------------
* Rpo, Rno  a share of the replica drop, about 0.7 V of swing at 27 C
* diodes    20 uA, 10 pF each for the turn-off charge
XRpo  vdd    rpo    vss    sky130_fd_pr__res_high_po w=1 l=17.2
XMpo  vpoff  vpoff  rpo    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=40  L=0.5 nf=2 as=11.6  ad=11.6  ps=81.16 pd=81.16
XMpos vpoff  nin    vss    vss  sky130_fd_pr__nfet_g5v0d10v5 W=40  L=4   nf=2 as=11.6  ad=11.6  ps=81.16 pd=81.16
XCpo  vpoff  vss         sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XMno  vnoff  vnoff  rno    vss  sky130_fd_pr__nfet_g5v0d10v5 W=20  L=0.5 nf=1 as=5.8   ad=5.8   ps=40.58 pd=40.58
XRno  rno    vss    vss    sky130_fd_pr__res_high_po w=1 l=13.5
XMnos vnoff  pg     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=40  L=4   nf=2 as=11.6  ad=11.6  ps=81.16 pd=81.16
XCno  vnoff  vss         sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* PD high pulls the input mirror's gates to VSS, so IBIAS flows through XMinc
* to VSS and every copy is off, and pulls the PMOS mirror, the stage sources
* and the follower gate lines to the rails that turn them off. The switches
* are minimum size; off, they only add junction leakage to their nodes.
XMpdn_n pdn    pd     vss    vss  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
XMpdn_p pdn    pd     vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
XMxnin  nin    pd     vss    vss  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
XMxpg   pg     pdn    vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
* stage source gates, about 20 pF, pulled up within 1 us
XMxvps  vpsrc  pdn    vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 nf=1 as=1.16  ad=1.16  ps=8.58  pd=8.58
XMxvfp  vfp    pd     vss    vss  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
XMxvcn  vcn    pdn    vdd    vdd  sky130_fd_pr__pfet_g5v0d10v5 W=1   L=0.5 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cwnin  nin   vss 5f
Cwncp  ncp   vss 2f
Cwpg   pg    vss 20f
Cwpc   pc    vss 20f
Cwpd1  pd1   vss 2f
Cwpo1  po1   vss 2f
Cwpo2  po2   vss 2f
Cwpo3  po3   vss 2f
Cwpo5  po5   vss 2f
Cwpo6  po6   vss 2f
Cwpo7  po7   vss 2f
Cwpo8  po8   vss 2f
Cwpo9  po9   vss 2f
Cwpref pref  vss 5f
Cwnref nref  vss 5f
Cwrp   rp    vss 2f
Cwrpm  rpm   vss 2f
Cwrn   rn    vss 2f
Cwrnm  rnm   vss 2f
Cwrpo  rpo   vss 2f
Cwrno  rno   vss 2f
Cwvpc  vpcas vss 100f
Cwvnc  vncas vss 100f
Cwvfp  vfp   vss 100f
Cwvcn  vcn   vss 100f
Cwvpo  vpoff vss 100f
Cwvno  vnoff vss 100f
Cwpd   pd    vss 20f
Cwpdn  pdn   vss 20f

.ends biasgen
