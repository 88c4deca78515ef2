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
* Every NMOS has L 7 and 7.8 um fingers, so the 1:139 ratio is a width
* ratio at every corner.
XMd ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=140 L=7 nf=18 as=40.6 ad=40.6 ps=290.4 pd=290.4
XMn pd ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=31.2 L=7 nf=4 as=9 ad=9 ps=64.8 pd=64.8

* fixed sink, 31 units of 72 nA
XMf fb ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=31.2 L=7 nf=4 as=9 ad=9 ps=64.8 pd=64.8

* A unit is three W 0.5, L 20 devices in series, at most 0.9% sigma at
* 72 nA. Narrow and long keeps it in strong inversion, where the current's
* sigma falls with length alone. Each series position of a bit is one kit
* instance with m and mult set to its unit count: m repeats the unit, mult
* gives the kit's mismatch draw the area of all its units, and the corner
* threshold shift follows the unit's own width. One wide instance a bit
* shifted with its total width, up to 0.1 LSB of DNL at the ss corners.

* PMOS diode, 31 units fed by a copy of the fixed sink, so at code 32 the
* sourced and sunk currents cancel
XMda       pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=31 mult=31
XMdb       pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=31 mult=31
XMdc       pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=31 mult=31

* -----------------------------------------------------------------------------
* Code bits
* -----------------------------------------------------------------------------
* The 31/32 carry compares 63 units.

* bit 0, 1 unit
XMu0a      u0a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu0b      u0b   pd u0a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu0c      u0    pd u0b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6

* bit 1, 2 units
XMu1a      u1a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=2 mult=2
XMu1b      u1b   pd u1a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=2 mult=2
XMu1c      u1    pd u1b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=2 mult=2

* bit 2, 4 units
XMu2a      u2a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=4 mult=4
XMu2b      u2b   pd u2a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=4 mult=4
XMu2c      u2    pd u2b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=4 mult=4

* bit 3, 8 units
XMu3a      u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=8 mult=8
XMu3b      u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=8 mult=8
XMu3c      u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=8 mult=8

* bit 4, 16 units
XMu4a      u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=16 mult=16
XMu4b      u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=16 mult=16
XMu4c      u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=16 mult=16

* bit 5, 32 units
XMu5a      u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=32 mult=32
XMu5b      u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=32 mult=32
XMu5c      u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6 m=32 mult=32

* switches scale with their bits, so every unit sees the same drain voltage
XMs0      fb    ofs0 u0    vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
XMs1      fb    ofs1 u1    vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
XMs2      fb    ofs2 u2    vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
XMs3      fb    ofs3 u3    vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2
XMs4      fb    ofs4 u4    vdd sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3
XMs5      fb    ofs5 u5    vdd sky130_fd_pr__pfet_g5v0d10v5 W=32 L=0.5 nf=8 as=9.28 ad=9.28 ps=68.6 pd=68.6

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cwpd pd vss 20f
Cwfb fb vss 10f
Cwu0 u0 vss 1f
Cwu1 u1 vss 1f
Cwu2 u2 vss 2f
Cwu3 u3 vss 3f
Cwu4 u4 vss 5f
Cwu5 u5 vss 10f

.ends ofsdac
