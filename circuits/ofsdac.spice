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
* sigma falls with length alone. Every unit device is its own instance,
* because the kit scales the corner threshold shift with an instance's
* total width, which gave up to 0.1 LSB of DNL at the ss corners.

* PMOS diode, 31 units fed by a copy of the fixed sink, so at code 32 the
* sourced and sunk currents cancel
XMd01a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd02a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd03a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd04a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd05a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd06a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd07a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd08a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd09a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd10a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd11a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd12a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd13a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd14a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd15a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd16a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd17a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd18a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd19a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd20a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd21a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd22a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd23a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd24a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd25a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd26a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd27a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd28a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd29a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd30a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd31a     pd1   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd01b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd02b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd03b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd04b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd05b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd06b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd07b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd08b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd09b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd10b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd11b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd12b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd13b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd14b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd15b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd16b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd17b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd18b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd19b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd20b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd21b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd22b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd23b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd24b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd25b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd26b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd27b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd28b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd29b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd30b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd31b     pd2   pd pd1   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd01c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd02c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd03c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd04c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd05c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd06c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd07c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd08c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd09c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd10c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd11c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd12c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd13c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd14c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd15c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd16c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd17c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd18c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd19c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd20c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd21c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd22c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd23c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd24c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd25c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd26c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd27c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd28c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd29c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd30c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMd31c     pd    pd pd2   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6

* -----------------------------------------------------------------------------
* Code bits
* -----------------------------------------------------------------------------
* The 31/32 carry compares 63 units.

* bit 0, 1 unit
XMu0_01a   u0a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu0_01b   u0b   pd u0a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu0_01c   u0    pd u0b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6

* bit 1, 2 units
XMu1_01a   u1a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu1_02a   u1a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu1_01b   u1b   pd u1a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu1_02b   u1b   pd u1a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu1_01c   u1    pd u1b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu1_02c   u1    pd u1b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6

* bit 2, 4 units
XMu2_01a   u2a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_02a   u2a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_03a   u2a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_04a   u2a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_01b   u2b   pd u2a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_02b   u2b   pd u2a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_03b   u2b   pd u2a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_04b   u2b   pd u2a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_01c   u2    pd u2b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_02c   u2    pd u2b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_03c   u2    pd u2b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu2_04c   u2    pd u2b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6

* bit 3, 8 units
XMu3_01a   u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_02a   u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_03a   u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_04a   u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_05a   u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_06a   u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_07a   u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_08a   u3a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_01b   u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_02b   u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_03b   u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_04b   u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_05b   u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_06b   u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_07b   u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_08b   u3b   pd u3a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_01c   u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_02c   u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_03c   u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_04c   u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_05c   u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_06c   u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_07c   u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu3_08c   u3    pd u3b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6

* bit 4, 16 units
XMu4_01a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_02a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_03a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_04a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_05a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_06a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_07a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_08a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_09a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_10a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_11a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_12a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_13a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_14a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_15a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_16a   u4a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_01b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_02b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_03b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_04b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_05b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_06b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_07b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_08b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_09b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_10b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_11b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_12b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_13b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_14b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_15b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_16b   u4b   pd u4a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_01c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_02c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_03c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_04c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_05c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_06c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_07c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_08c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_09c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_10c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_11c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_12c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_13c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_14c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_15c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu4_16c   u4    pd u4b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6

* bit 5, 32 units
XMu5_01a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_02a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_03a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_04a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_05a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_06a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_07a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_08a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_09a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_10a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_11a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_12a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_13a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_14a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_15a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_16a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_17a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_18a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_19a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_20a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_21a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_22a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_23a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_24a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_25a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_26a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_27a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_28a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_29a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_30a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_31a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_32a   u5a   pd vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_01b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_02b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_03b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_04b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_05b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_06b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_07b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_08b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_09b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_10b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_11b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_12b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_13b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_14b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_15b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_16b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_17b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_18b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_19b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_20b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_21b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_22b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_23b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_24b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_25b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_26b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_27b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_28b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_29b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_30b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_31b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_32b   u5b   pd u5a   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_01c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_02c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_03c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_04c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_05c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_06c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_07c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_08c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_09c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_10c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_11c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_12c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_13c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_14c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_15c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_16c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_17c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_18c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_19c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_20c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_21c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_22c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_23c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_24c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_25c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_26c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_27c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_28c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_29c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_30c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_31c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6
XMu5_32c   u5    pd u5b   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 as=0.15 ad=0.15 ps=1.6 pd=1.6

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
