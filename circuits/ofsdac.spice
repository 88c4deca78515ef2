* -----------------------------------------------------------------------------
* ofsdac.spice : 6-bit bipolar offset current DAC
* -----------------------------------------------------------------------------
*
* Offset-binary, 32 is zero. The net current into fb is (32 - code) x 72 nA,
* which moves the preamplifier output by (code - 32) x 3.1 mV across the
* 43 kohm feedback resistor. The unit comes from IBIAS and not from VREF,
* because VREF follows the supply.
*
* Each bit that is low sources its units from VDD through a PMOS switch, and
* a fixed NMOS sink takes 31 units, so the net is 32 - code. PMOS switches
* keep .noise clean, because fb is in the held-phase noise path.

.subckt ofsdac ibn ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 fb vdd vss

* -----------------------------------------------------------------------------
* Unit mirrors
* -----------------------------------------------------------------------------
* Every NMOS has L 3.5 and 7.8 um fingers, so the 1:139 ratio is a width
* ratio at every corner. The PMOS diode is 31 bit units fed by a copy of the
* fixed sink, so at code 32 the sourced and sunk currents cancel.
XMd ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=70 L=3.5 nf=9 as=20.3 ad=20.3 ps=145.2 pd=145.2
XMn pd ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=15.6 L=3.5 nf=2 as=4.5 ad=4.5 ps=32.4 pd=32.4
XMpd pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=15.5 L=3.5 nf=31 as=4.5 ad=4.5 ps=49 pd=49

* fixed sink, 31 units of 72 nA
XMf fb ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=15.6 L=3.5 nf=2 as=4.5 ad=4.5 ps=32.4 pd=32.4

* -----------------------------------------------------------------------------
* Code bits
* -----------------------------------------------------------------------------
* unit W=0.5 L=3.5, one finger per unit
XMu0 u0 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=3.5 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu1 u1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=3.5 nf=2 as=0.3 ad=0.3 ps=3.2 pd=3.2
XMu2 u2 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=3.5 nf=4 as=0.6 ad=0.6 ps=6.3 pd=6.3
XMu3 u3 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=3.5 nf=8 as=1.2 ad=1.2 ps=12.6 pd=12.6
XMu4 u4 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=3.5 nf=16 as=2.3 ad=2.3 ps=25.3 pd=25.3
XMu5 u5 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=16 L=3.5 nf=32 as=4.6 ad=4.6 ps=50.6 pd=50.6
XMs0 fb ofs0 u0 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.3 ad=0.3 ps=2.6 pd=2.6
XMs1 fb ofs1 u1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.3 ad=0.3 ps=2.6 pd=2.6
XMs2 fb ofs2 u2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.3 ad=0.3 ps=2.6 pd=2.6
XMs3 fb ofs3 u3 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.3 ad=0.3 ps=2.6 pd=2.6
XMs4 fb ofs4 u4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.3 ad=0.3 ps=2.6 pd=2.6
XMs5 fb ofs5 u5 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.3 ad=0.3 ps=2.6 pd=2.6

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cwpd pd vss 5f
Cwfb fb vss 10f
Cwu0 u0 vss 1f
Cwu1 u1 vss 1f
Cwu2 u2 vss 1f
Cwu3 u3 vss 1f
Cwu4 u4 vss 1f
Cwu5 u5 vss 1f

.ends ofsdac
