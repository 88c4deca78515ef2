* -----------------------------------------------------------------------------
* loopcomp.spice : plate bias loop compensation
* -----------------------------------------------------------------------------

.subckt loopcomp ng b3 vss

* Miller capacitor across the centre sink, kept out of the drawn array
XCc ng mc sky130_fd_pr__cap_mim_m3_1 w=90 l=90
XRz mc b3 vss sky130_fd_pr__res_high_po w=2 l=5  $ 1 kohm, zero near the loop's unity gain

.ends loopcomp
