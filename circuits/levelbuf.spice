* -----------------------------------------------------------------------------
* levelbuf.spice : two-stage follower for the cascode levels
* -----------------------------------------------------------------------------

.subckt levelbuf inp inn out ibn ref pdn vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* bias, tail and sink at a quarter of the first density, so the tail keeps
* 58 mV above saturation at 1.0 V input (slow_cold)
* sink    40 uA, the most the output can sink
XMb   ibn   ibn   vss   vss   sky130_fd_pr__nfet_g5v0d10v5 W=80  L=2 nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32
XMt   tail  ibn   vss   vss   sky130_fd_pr__nfet_g5v0d10v5 W=80  L=2 nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32
XMs   out   ibn   vss   vss   sky130_fd_pr__nfet_g5v0d10v5 W=320 L=2 nf=16 as=92.8 ad=92.8 ps=649.28 pd=649.28

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------
* The PMOS on level falls to 0.95 V at 3.0 V and -40 C, so the NMOS pair is
* wide enough to sit in weak inversion and leave its tail 80 mV there.
* pair    Vgs 30 mV under a W=80 pair, 0.65 mV sigma
XMi1  mir   inn   tail  vss   sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XMi2  x     inp   tail  vss   sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XMm1  mir   mir   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 W=4   L=2 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58
XMm2  x     mir   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 W=4   L=2 nf=1 as=1.16 ad=1.16 ps=8.58   pd=8.58

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------
* driver  eight times the mirror density, no systematic offset
XMo   out   x     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 W=32  L=2 nf=2 as=9.28 ad=9.28 ps=65.16  pd=65.16
* power-down holds the driver off, as its gate would otherwise float
XMx   x     pdn   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 W=1   L=0.5 nf=1 as=0.29 ad=0.29 ps=2.58   pd=2.58

* -----------------------------------------------------------------------------
* Compensation and decoupling
* -----------------------------------------------------------------------------
* Cc      4 pF, 3 MHz unity gain
* Rz      15 kohm, Miller zero near the output pole that Cd sets
* Cd      10 pF to ref, the rail that the level follows, so that a supply
*         step moves the level with it
XCc   x     cz    sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRz   cz    out   vss   sky130_fd_pr__res_high_po w=1 l=44
XCd   out   ref   sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cwtail tail vss 5f
Cwmir  mir  vss 5f
Cwx    x    vss 5f
Cwcz   cz   vss 5f

.ends levelbuf
