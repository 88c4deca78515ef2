* -----------------------------------------------------------------------------
* stages.spice : five plate output stages with chopper pairs
* -----------------------------------------------------------------------------
*
* Stage k feeds strip k from a degenerated PMOS source above and a degenerated
* NMOS sink below. Stages 1 and 5, and 2 and 4, are chopped in pairs: each
* outer device feeds its own strip through pair device A and the mirror strip
* through pair device B. The centre stage has the same stack with plain
* cascodes. The on pair device is the stage's cascode, so vpcas and vncas are
* the on levels of pa pb na nb.

.subckt stages t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vpsrc ng pa pb na nb vpcas vncas
+ vdd vss

* -----------------------------------------------------------------------------
* PMOS sources
* -----------------------------------------------------------------------------
* degeneration  500 ohm, 0.17 V at 340 uA, 592 um2 for 0.1% matching
* source        W/L 500, 2000 um2 for 0.1% current matching
XRp1 vdd sp1 vss sky130_fd_pr__res_high_po w=20 l=29.6
XRp2 vdd sp2 vss sky130_fd_pr__res_high_po w=20 l=29.6
XRp3 vdd sp3 vss sky130_fd_pr__res_high_po w=20 l=29.6
XRp4 vdd sp4 vss sky130_fd_pr__res_high_po w=20 l=29.6
XRp5 vdd sp5 vss sky130_fd_pr__res_high_po w=20 l=29.6
XMp1 cp1 vpsrc sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=2 nf=50 as=290 ad=290 ps=2029 pd=2029
XMp2 cp2 vpsrc sp2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=2 nf=50 as=290 ad=290 ps=2029 pd=2029
XMp3 cp3 vpsrc sp3 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=2 nf=50 as=290 ad=290 ps=2029 pd=2029
XMp4 cp4 vpsrc sp4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=2 nf=50 as=290 ad=290 ps=2029 pd=2029
XMp5 cp5 vpsrc sp5 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=2 nf=50 as=290 ad=290 ps=2029 pd=2029

* -----------------------------------------------------------------------------
* PMOS chopper pairs and centre cascode
* -----------------------------------------------------------------------------
* pair device  W/L 320, about 0.25 V overdrive as cascode, short for low gate charge
XMpa1 t1 pa cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
XMpb1 t5 pb cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
XMpa2 t2 pa cp2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
XMpb2 t4 pb cp2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
XMpc3 t3 vpcas cp3 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
XMpa4 t4 pa cp4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
XMpb4 t2 pb cp4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
XMpa5 t5 pa cp5 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
XMpb5 t1 pb cp5 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6

* -----------------------------------------------------------------------------
* NMOS chopper pairs and centre cascode
* -----------------------------------------------------------------------------
* pair device  W/L 120, about 0.2 V overdrive
XMna1 b1 na cn1 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3
XMnb1 b5 nb cn1 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3
XMna2 b2 na cn2 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3
XMnb2 b4 nb cn2 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3
XMnc3 b3 vncas cn3 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3
XMna4 b4 na cn4 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3
XMnb4 b2 nb cn4 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3
XMna5 b5 na cn5 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3
XMnb5 b1 nb cn5 vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.3 pd=122.3

* -----------------------------------------------------------------------------
* NMOS sinks
* -----------------------------------------------------------------------------
* sink          W/L 200, 800 um2 for 0.1% current matching
* degeneration  500 ohm, as the sources
XMn1 cn1 ng sn1 vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 as=116 ad=116 ps=811.6 pd=811.6
XMn2 cn2 ng sn2 vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 as=116 ad=116 ps=811.6 pd=811.6
XMn3 cn3 ng sn3 vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 as=116 ad=116 ps=811.6 pd=811.6
XMn4 cn4 ng sn4 vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 as=116 ad=116 ps=811.6 pd=811.6
XMn5 cn5 ng sn5 vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 as=116 ad=116 ps=811.6 pd=811.6
XRn1 sn1 vss vss sky130_fd_pr__res_high_po w=20 l=29.6
XRn2 sn2 vss vss sky130_fd_pr__res_high_po w=20 l=29.6
XRn3 sn3 vss vss sky130_fd_pr__res_high_po w=20 l=29.6
XRn4 sn4 vss vss sky130_fd_pr__res_high_po w=20 l=29.6
XRn5 sn5 vss vss sky130_fd_pr__res_high_po w=20 l=29.6

.ends stages
