* -----------------------------------------------------------------------------
* filteramp.spice : rail-to-rail input follower amplifier of the low-pass
* -----------------------------------------------------------------------------

.subckt filteramp inp inn out ibn pd pdn vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* current references
XMB0  ibn       ibn       vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58  $ 0.5 uA/sq, low saturation voltage
XMB1  biasp     ibn       vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58
XMB2  biasp     biasp     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1 as=2.9  ad=2.9  ps=20.58  pd=20.58  $ PMOS unit, 10 uA

* PMOS cascode level
XMB3  pdiode    pdiode    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1 as=2.9  ad=2.9  ps=20.58  pd=20.58
XRCP  pdiode    cascp     vss         sky130_fd_pr__res_high_po    w=0.69 l=62.6                                          $ 30 kohm, 0.3 V across the sources
XMB4  cascp     ibn       vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2    nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58

* NMOS cascode and switch levels
XMB5  cascn     biasp     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1 as=2.9  ad=2.9  ps=20.58  pd=20.58
XRCN1 cascn     switchref vss         sky130_fd_pr__res_high_po    w=0.69 l=30.7                                          $ 15 kohm each
XRCN2 switchref ndiode    vss         sky130_fd_pr__res_high_po    w=0.69 l=30.7
XMB6  ndiode    ndiode    vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=1    nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58  $ tracks the NMOS pair threshold

* -----------------------------------------------------------------------------
* Input pairs
* -----------------------------------------------------------------------------

* NMOS pair
XMT   tailn     ibn       vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    nf=1 as=2.9  ad=2.9  ps=20.58  pd=20.58  $ 5 uA
XMN1  foldl     inn       tailn vss   sky130_fd_pr__nfet_g5v0d10v5 w=80   l=2    nf=8 as=23.2 ad=23.2 ps=164.64 pd=164.64 $ weak inversion, 160 um2 for offset
XMN2  foldr     inp       tailn vss   sky130_fd_pr__nfet_g5v0d10v5 w=80   l=2    nf=8 as=23.2 ad=23.2 ps=164.64 pd=164.64

* PMOS pair for the low end of the range
* The switch takes the PMOS tail once the input rises about 0.15 V above the
* NMOS pair's floor, so the NMOS pair alone carries the range around VREF.
XMTP  tailp     biasp     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=5    l=1    nf=1 as=1.45 ad=1.45 ps=10.58  pd=10.58  $ 5 uA
XMP1  sinkl     inn       tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=40   l=1    nf=4 as=11.6 ad=11.6 ps=82.32  pd=82.32  $ matches the NMOS pair
XMP2  sinkr     inp       tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=40   l=1    nf=4 as=11.6 ad=11.6 ps=82.32  pd=82.32
XMSW  vss       switchref tailp tailp sky130_fd_pr__pfet_g5v0d10v5 w=80   l=1    nf=8 as=23.2 ad=23.2 ps=164.64 pd=164.64 $ width of the pair, hands over at switchref

* -----------------------------------------------------------------------------
* Folded summing stage
* -----------------------------------------------------------------------------

* PMOS sources and cascodes
XM5   foldl     biasp     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    nf=4 as=11.6 ad=11.6 ps=82.32  pd=82.32  $ 160 um2, the largest offset share
XM6   foldr     biasp     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    nf=4 as=11.6 ad=11.6 ps=82.32  pd=82.32
XM7   mirror    cascp     foldl vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1 as=2.9  ad=2.9  ps=20.58  pd=20.58
XM8   stage1    cascp     foldr vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10   l=1    nf=1 as=2.9  ad=2.9  ps=20.58  pd=20.58

* NMOS cascoded mirror
XM9   sinkl     mirror    vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=80   l=8    nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32 $ low saturation voltage, 640 um2
XM10  sinkr     mirror    vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=80   l=8    nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32
XM11  mirror    cascn     sinkl vss   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=1    nf=1 as=2.9  ad=2.9  ps=20.58  pd=20.58
XM12  stage1    cascn     sinkr vss   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=1    nf=1 as=2.9  ad=2.9  ps=20.58  pd=20.58

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------

XMO   out       stage1    vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=40   l=0.5  nf=4 as=11.6 ad=11.6 ps=82.32  pd=82.32  $ 150 uA for a low output impedance
XML   out       biasp     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=150  l=1    nf=8 as=43.5 ad=43.5 ps=304.64 pd=304.64 $ 15 PMOS units, 150 uA

* Miller compensation
* Keep the follower slow: its closed-loop pole near 2 MHz adds the attenuation
* at 4 MHz that the second-order response lacks at the fast corner.
XRZ   stage1    comp      vss         sky130_fd_pr__res_high_po    w=0.69 l=2.1                                           $ 1.5 kohm, Miller zero into the left half-plane
XCC   comp      out                   sky130_fd_pr__cap_mim_m3_1   w=44.6 l=44.6                                          $ 4 pF, sets the pole with the 5 uA tails

* power-down, bias and output stage off, so OUT follows its load
XMXB  ibn       pd        vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  nf=1 as=0.29 ad=0.29 ps=2.58   pd=2.58
XMXP  biasp     pdn       vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  nf=1 as=0.29 ad=0.29 ps=2.58   pd=2.58
XMXO  stage1    pd        vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  nf=1 as=0.29 ad=0.29 ps=2.58   pd=2.58

* wire loads
Cwbiasp     biasp     vss 10f
Cwcascp     cascp     vss 5f
Cwcascn     cascn     vss 5f
Cwswitchref switchref vss 5f
Cwpdiode    pdiode    vss 5f
Cwndiode    ndiode    vss 5f
Cwtailn     tailn     vss 5f
Cwtailp     tailp     vss 5f
Cwfoldl     foldl     vss 5f
Cwfoldr     foldr     vss 5f
Cwsinkl     sinkl     vss 5f
Cwsinkr     sinkr     vss 5f
Cwmirror    mirror    vss 5f
Cwstage1    stage1    vss 10f
Cwcomp      comp      vss 5f

.ends filteramp
