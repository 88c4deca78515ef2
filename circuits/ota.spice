* -----------------------------------------------------------------------------
* ota.spice : folded-cascode bias loop amplifier
* -----------------------------------------------------------------------------
*
* Non-inverting input inp is sensing contact S1, because the NMOS sinks that
* out drives invert. The NMOS input pair tolerates S1 at VDD during start-up.

.subckt ota inp inn out ibn pd pdn vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMb1 ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 as=2.9 ad=2.9 ps=20.6 pd=20.6
XMb2 pbias ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 as=2.9 ad=2.9 ps=20.6 pd=20.6
XMb3 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=80 L=20 nf=4 as=23.2 ad=23.2 ps=162.3 pd=162.3

* PMOS cascode gate 0.55 V plus one cascode Vsg below VDD
XRb4 vdd rb4 vss sky130_fd_pr__res_high_po w=1 l=168
XMb4 vbpc vbpc rb4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 as=5.8 ad=5.8 ps=40.6 pd=40.6
XMb5 vbpc ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 as=2.9 ad=2.9 ps=20.6 pd=20.6

* NMOS cascode gate 0.4 V plus one cascode Vgs above VSS
XMb6 vbnc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=80 L=20 nf=4 as=23.2 ad=23.2 ps=162.3 pd=162.3
XMb7 vbnc vbnc rb7 vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 as=2.9 ad=2.9 ps=20.6 pd=20.6
XRb7 rb7 vss vss sky130_fd_pr__res_high_po w=1 l=122

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* tail      40 uA, 4x the bias diode
* pair      4200 um2 each for 0.18 mV offset sigma, weak inversion for low noise
XMt tail ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=2 as=11.6 ad=11.6 ps=81.2 pd=81.2
XMi1 folda inp tail vss sky130_fd_pr__nfet_g5v0d10v5 W=840 L=5 nf=42 as=243.6 ad=243.6 ps=1704.4 pd=1704.4
XMi2 foldb inn tail vss sky130_fd_pr__nfet_g5v0d10v5 W=840 L=5 nf=42 as=243.6 ad=243.6 ps=1704.4 pd=1704.4

* -----------------------------------------------------------------------------
* Folded cascode
* -----------------------------------------------------------------------------
* top       30 uA each, 0.35 V overdrive, 4800 um2 for a 0.07 mV offset share
* bottom    10 uA each, 600 um2, 0.05 mV share
XMp1 folda pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=240 L=20 nf=12 as=69.6 ad=69.6 ps=487 pd=487
XMp2 foldb pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=240 L=20 nf=12 as=69.6 ad=69.6 ps=487 pd=487
XMc1 mirror vbpc folda vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 as=5.8 ad=5.8 ps=40.6 pd=40.6
XMc2 out vbpc foldb vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 as=5.8 ad=5.8 ps=40.6 pd=40.6
XMc3 mirror vbnc bota vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 as=2.9 ad=2.9 ps=20.6 pd=20.6
XMc4 out vbnc botb vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 as=2.9 ad=2.9 ps=20.6 pd=20.6
XMm1 bota mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=30 L=20 nf=2 as=8.7 ad=8.7 ps=61.2 pd=61.2
XMm2 botb mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=30 L=20 nf=2 as=8.7 ad=8.7 ps=61.2 pd=61.2

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* output to VSS, so the stage sinks are off; the bias and the folded sources
* follow it off
XMxo out pd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMxb ibn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMxp pbias pdn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cwtail tail vss 10f
Cwfa folda vss 10f
Cwfb foldb vss 10f
Cwmir mirror vss 5f
Cwba bota vss 5f
Cwbb botb vss 5f
Cwout out vss 20f

.ends ota
