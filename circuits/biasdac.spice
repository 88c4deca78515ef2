* -----------------------------------------------------------------------------
* biasdac.spice : 5-bit plate current DAC
* -----------------------------------------------------------------------------
*
* Sinks (84 + code) x 0.425 uA from a PMOS reference whose gate vpsrc sets every
* stage source, so a stage carries I0 (0.84 + 0.01 code), 340 uA at code 16.
* The reference is an eighth of a stage source with its own cascode at vpcas,
* so both see the same drain voltage.
*
* The code switches are PMOS because a fully-on nfet_g5v0d10v5 gives negative
* thermal noise in .noise. A fixed sink of 115 units takes (84 + 31) units and
* each bit that is low returns its units from VDD, so the net is 84 + code.

.subckt biasdac ibn bias0 bias1 bias2 bias3 bias4 vpsrc vpcas vdd vss

* -----------------------------------------------------------------------------
* Unit mirrors
* -----------------------------------------------------------------------------
* NMOS unit W=2 L=8 at 0.425 uA, input diode 23.5 units
* The plate current is set by headroom, 1.7 mA at code 16.
XMd ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=47 L=8 nf=2 as=13.6 ad=13.6 ps=95.2 pd=95.2
XMf vpsrc ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=230 L=8 nf=12 as=66.7 ad=66.7 ps=467 pd=467
XMn pd ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=11.6 ad=11.6 ps=81.2 pd=81.2

* PMOS unit W=1 L=20 at 0.425 uA, at most 0.9% sigma. A long narrow unit
* stays in strong inversion, where the current's sigma falls with length
* alone. Each bit is one kit instance with m and mult set to its unit
* count, so its mismatch draw has the area of all its units and its corner
* threshold shift follows the unit's own width, not the bit's total.

* PMOS diode, 20 units fed by an 8.5 uA copy
XMpd       pd  pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.6 pd=2.6 m=20 mult=20

* -----------------------------------------------------------------------------
* Code bits
* -----------------------------------------------------------------------------
* The 15/16 carry compares 31 units.

* bit 0, 1 unit
XMu0       u0  pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.6 pd=2.6

* bit 1, 2 units
XMu1       u1  pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.6 pd=2.6 m=2 mult=2

* bit 2, 4 units
XMu2       u2  pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.6 pd=2.6 m=4 mult=4

* bit 3, 8 units
XMu3       u3  pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.6 pd=2.6 m=8 mult=8

* bit 4, 16 units
XMu4       u4  pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.6 pd=2.6 m=16 mult=16

* switches scale with their bits, so every unit sees the same drain voltage
XMs0      vpsrc bias0 u0 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
XMs1      vpsrc bias1 u1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
XMs2      vpsrc bias2 u2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
XMs3      vpsrc bias3 u3 vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2
XMs4      vpsrc bias4 u4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3

* -----------------------------------------------------------------------------
* Stage replica
* -----------------------------------------------------------------------------
* an eighth of a stage source, degeneration eight times, cascode as a pair device
XRr vdd sr vss sky130_fd_pr__res_high_po w=2.5 l=29.6
XMr cr vpsrc sr vdd sky130_fd_pr__pfet_g5v0d10v5 W=125 L=2 nf=6 as=36.3 ad=36.3 ps=253.5 pd=253.5
XMrc vpsrc vpcas cr vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cwvp vpsrc vss 20f
Cwpd pd vss 10f
Cwsr sr vss 5f
Cwcr cr vss 5f
Cwu0 u0 vss 2f
Cwu1 u1 vss 2f
Cwu2 u2 vss 2f
Cwu3 u3 vss 3f
Cwu4 u4 vss 5f

.ends biasdac
