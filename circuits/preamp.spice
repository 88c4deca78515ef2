* -----------------------------------------------------------------------------
* preamp.spice : two-stage Miller preamplifier
* -----------------------------------------------------------------------------

.subckt preamp inp inn out ibn pd pdn vdd vss

* bias mirror
XM8  ibn  ibn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2 nf=1  as=2.9   ad=2.9   ps=20.58   pd=20.58    $ unit, 10 uA
XM5  tail ibn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=200  l=2 nf=20 as=58    ad=58    ps=411.6   pd=411.6    $ 20 units, 200 uA
XM7  out  ibn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=150  l=2 nf=15 as=43.5  ad=43.5  ps=308.7   pd=308.7    $ 15 units, 150 uA

* input stage
XM1  mg   inn  tail vss  sky130_fd_pr__nfet_g5v0d10v5 w=1400 l=3 nf=70 as=406   ad=406   ps=2840.6  pd=2840.6   $ 4200 um2 for 0.18 mV sigma
XM2  n1   inp  tail vss  sky130_fd_pr__nfet_g5v0d10v5 w=1400 l=3 nf=70 as=406   ad=406   ps=2840.6  pd=2840.6   $ 4200 um2 for 0.18 mV sigma
XM3  mg   mg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=160  l=8 nf=8  as=46.4  ad=46.4  ps=324.64  pd=324.64   $ long, gm a fifth of the pair's
XM4  n1   mg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=160  l=8 nf=8  as=46.4  ad=46.4  ps=324.64  pd=324.64   $ long, gm a fifth of the pair's

* output stage
XM6  out  n1   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=120  l=4 nf=6  as=34.8  ad=34.8  ps=243.48  pd=243.48   $ load's current density, 150 uA
XC1  n1   out  sky130_fd_pr__cap_mim_m3_1 w=56.5 l=56.5                                                        $ 6.4 pF for 1 MHz closed loop at gain 51

* power-down, bias mirror and output stage off
XMxb ibn  pd   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 as=0.29  ad=0.29  ps=2.58    pd=2.58
XMxo n1   pdn  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 as=0.29  ad=0.29  ps=2.58    pd=2.58

* wire loads
Cwtail tail vss 10f
Cwmg   mg   vss 20f
Cwn1   n1   vss 20f
Cwibn  ibn  vss 10f

.ends preamp
