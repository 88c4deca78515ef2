levelbuf loop gain
* -----------------------------------------------------------------------------
* levelbuf.sp : level buffer loop gain, output impedance and load
* -----------------------------------------------------------------------------

.include ../circuits/biasgen.spice
.include ../circuits/levelbuf.spice
.include ../circuits/chopdrv.spice

* supplies and bias
Vdd    vdd    0      {vdd}
Vddb   vddb   0      {vdd}
Iib    vddb   ibias  10u
Ibp    vdd    ibp    10u
Ibn    vdd    ibn    10u
Vib    ibx    0      0.9

* reference levels
Xbg ibias ibx ibx ibx ibx ibx vpref vpoff vnref vnoff vddb 0 biasgen
* 20 kohm stands in for the replica diode that feeds each buffer
Rsp    vpref  inp    20k
Rsn    vnref  inn    20k

* buffers and loop breaks
Xbp    inp    fbp    outp   ibp    vdd    0      levelbuf
Vinjp  outp   fbp    0      ac 0
Iinjp  0      fbp    0      ac 0
Xbn    inn    fbn    outn   ibn    vdd    0      levelbuf
Vinjn  outn   fbn    0      ac 0
Iinjn  0      fbn    0      ac 0

* driver held in phase A
Vclk   clk    0      {vdd}
Xdrv clk pa pb na nb outp vpoff outn vnoff vdd 0 chopdrv

* PMOS pair gates, four outer stages and the centre cascode
Vtop   top    0      'vref+0.3'
Ip1    vdd    cp1    400u
Ip2    vdd    cp2    400u
Ip3    vdd    cp3    400u
Ip4    vdd    cp4    400u
Ip5    vdd    cp5    400u
XPa1 top pa   cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPb1 top pb   cp1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPa2 top pa   cp2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPb2 top pb   cp2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPa4 top pa   cp4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPb4 top pb   cp4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPa5 top pa   cp5 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPb5 top pb   cp5 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPc3 top outp cp3 vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64

* bias DAC replica cascode
Ipr    vdd    cpr    50u
XPr  top outp cpr vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* NMOS pair gates, four outer stages and the centre cascode
Vbot   bot    0      'vref-0.3'
In1    cn1    0      400u
In2    cn2    0      400u
In3    cn3    0      400u
In4    cn4    0      400u
In5    cn5    0      400u
XNa1 bot na   cn1 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNb1 bot nb   cn1 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNa2 bot na   cn2 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNb2 bot nb   cn2 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNa4 bot na   cn4 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNb4 bot nb   cn4 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNa5 bot na   cn5 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNb5 bot nb   cn5 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNc3 bot outn cn3 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32

* level wiring
Cwoutp outp   0      100f
Cwoutn outn   0      100f

.control
save v(outp) v(fbp) v(outn) v(fbn) v(inp) v(inn) i(vinjp) i(vinjn) i(vddb)

* quiescent point
op
let offset_p_mv = (v(outp)-v(inp))*1e3
let offset_n_mv = (v(outn)-v(inn))*1e3
let biasgen_ua  = -i(vddb)*1e6
let level_p     = v(outp)
let level_n     = v(outn)
set level_p     = $&level_p
set level_n     = $&level_n
echo "offset_p_mv = $&offset_p_mv"
echo "offset_n_mv = $&offset_n_mv"
echo "biasgen_ua = $&biasgen_ua"

* 30 uA sunk and sourced
alter @iinjp[dc] = 30u
alter @iinjn[dc] = 30u
op
let sink_p   = abs(v(outp)-$level_p)
let sink_n   = abs(v(outn)-$level_n)
let load_mv  = 1e3*max(sink_p, sink_n)
set load_mv  = $&load_mv
alter @iinjp[dc] = -30u
alter @iinjn[dc] = -30u
op
let source_p = abs(v(outp)-$level_p)
let source_n = abs(v(outn)-$level_n)
let load_mv  = max($load_mv, 1e3*max(source_p, source_n))
echo "load_mv = $&load_mv"
alter @iinjp[dc] = 0
alter @iinjn[dc] = 0

* voltage injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 20 100 1G
set voltage_plot = $curplot
let tvp = -v(outp)/v(fbp)
let tvn = -v(outn)/v(fbn)

* current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 100 1G
let tip = -i(vinjp)/(1+i(vinjp))
let tin = -i(vinjn)/(1+i(vinjn))

* closed-loop output impedance
let zout_p = mag(v(outp))
let zout_n = mag(v(outn))
let zout_ohm = max(zout_p[0], zout_n[0])

* ratio tables
let tvp = {$voltage_plot}.tvp
let tvn = {$voltage_plot}.tvn
let tvp_re = real(tvp)
let tvp_im = imag(tvp)
let tip_re = real(tip)
let tip_im = imag(tip)
let tvn_re = real(tvn)
let tvn_im = imag(tvn)
let tin_re = real(tin)
let tin_im = imag(tin)
wrdata levelbuf_p.txt tvp_re tvp_im tip_re tip_im
wrdata levelbuf_n.txt tvn_re tvn_im tin_re tin_im

* figures
echo "zout_ohm = $&zout_ohm"
.endc

.end
