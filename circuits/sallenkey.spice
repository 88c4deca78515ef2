* -----------------------------------------------------------------------------
* sallenkey.spice : passive network of the Sallen-Key low-pass
* -----------------------------------------------------------------------------

.subckt sallenkey in pos out vss

* resistors
XR1  in  mid vss sky130_fd_pr__res_high_po  w=0.69 l=423.5  $ 200 kohm, light preamplifier load
XR2  mid pos vss sky130_fd_pr__res_high_po  w=0.69 l=423.5  $ 200 kohm, equal to R1

* capacitors
XC1a mid out     sky130_fd_pr__cap_mim_m3_1 w=26.9  l=26.9   $ two units for C1 = 2 C2, Q 0.707
XC1b mid out     sky130_fd_pr__cap_mim_m3_1 w=26.9  l=26.9
XC2  pos vss     sky130_fd_pr__cap_mim_m3_1 w=26.9  l=26.9   $ one unit, 1.46 pF for 340 kHz at -3 dB

* wire loads
Cwmid mid vss 10f

.ends sallenkey
