* -----------------------------------------------------------------------------
* mirrored.spice : merged array netlist cut down for the coupling check
* -----------------------------------------------------------------------------
.subckt stages t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 pa pb na nb vpcas vdd vss
XMpa1 t1 pa cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=29 as=23.2 pd=202.9 ps=162.32
XMpb1 t5 pb cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
* every mirrored net, 10 fF to vss
Ct1 t1 vss 1e-14
Ct2 t2 vss 1e-14
Ct4 t4 vss 1e-14
Ct5 t5 vss 1e-14
Cb1 b1 vss 10f
Cb2 b2 vss 10f
Cb4 b4 vss 10f
Cb5 b5 vss 10f
Ccp1 cp1 vss 0.01p
Ccp2 cp2 vss 0.01p
Ccp4 cp4 vss 0.01p
Ccp5 cp5 vss 0.01p
Ccn1 cn1 vss 10.0e-15
Ccn2 cn2 vss 10.0e-15
Ccn4 cn4 vss 10.0e-15
Ccn5 cn5 vss 10.0e-15
Csp1 vss sp1 1e-14
Csp2 vss sp2 1e-14
Csp4 vss sp4 1e-14
Csp5 vss sp5 1e-14
Csn1 sn1 vss 1e-14
Csn2 sn2 vss 1e-14
Csn4 sn4 vss 1e-14
Csn5 sn5 vss 1e-14
Cpa pa vss 1e-14
Cpb pb vss 1e-14
Cna na vss 1e-14
Cnb nb vss 1e-14
* unequal wiring: t1 76.3 t5 69.5, b1 19.2 b5 15.3, cp1 28 cp5 36.3 fF
Cw0 cp1 t5 1.8e-14
Cw1 t1 cp5 2.63e-14
Cw2 b1 vss 9.2e-15
Cw3 b5 vss 5.3e-15
Cw4 t5 vss 1.5f
Cw5 t1 t5 4e-14
* pa 52 pb 40.2 fF
Cw6 pa vpcas 1.2e-14
Cw7 pb vpcas 2e-16
Cw8 pa pb 3e-14
* cn2 16 cn4 11, sn2 11 sn4 16 fF, one line across a continuation
Cw9 cn2 sn4 3e-15
Cw10 sn4 cn2
+ 3e-15
Cw11 cn4 sn2 1e-15
* sp1 12 sp5 10 fF; b3 has no mirror and is not compared
Cw12 sp1 vdd 2f
Cw13 b3 vss 6e-14
.ends stages
