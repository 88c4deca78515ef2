* cells of a chop run, cut down for tests
.subckt other t1 pa cp1 vdd
XMpa1 t1 pa cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
.ends other
.subckt stages t1 t5 b1 b5 pa pb na nb cp1 cn1 vdd vss
XMpa1 t1 pa cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=29 as=23.2 pd=202.9 ps=162.32
XMpb1 t5 pb cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
XMna1 b1 na cn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=13.05 as=8.7 pd=91.74 ps=61.16
XMnb1 b5 nb cn1 vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 nf=4
XMpa2 t1 pa cp1 vdd sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8
.ends stages
