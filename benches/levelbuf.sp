levelbuf loop gain
* -----------------------------------------------------------------------------
* levelbuf.sp : level buffer loop gain on the bias chain and the array
* -----------------------------------------------------------------------------

.include ../circuits/biasgen.spice
.include ../circuits/biasdac.spice
.include ../circuits/levelbuf.spice
.include ../circuits/chopdrv.spice
.include ../circuits/stages.spice
.include ../circuits/ota.spice
.include ../circuits/loopcomp.spice
.include $ROOT/benches/hall_plate.spice

.param bias_code = 31

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd      vdd          0        {vdd}
Vddb     vdd          vddb     0
Ibias    vdd          ibias    10u
Ribias   vdd          ibias    10meg
Vrefsrc  vrefin       0        {vref}
Rref     vrefin       vref     100
Vfield   bfield       0        0

* -----------------------------------------------------------------------------
* Code pins through 1 kohm
* -----------------------------------------------------------------------------
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
Vb0      bias0in      0        {vdd * bit(bias_code, 0)}
Vb1      bias1in      0        {vdd * bit(bias_code, 1)}
Vb2      bias2in      0        {vdd * bit(bias_code, 2)}
Vb3      bias3in      0        {vdd * bit(bias_code, 3)}
Vb4      bias4in      0        {vdd * bit(bias_code, 4)}
Rb0      bias0in      bias0    1k
Rb1      bias1in      bias1    1k
Rb2      bias2in      bias2    1k
Rb3      bias3in      bias3    1k
Rb4      bias4in      bias4    1k

* -----------------------------------------------------------------------------
* Bias chain
* -----------------------------------------------------------------------------
* Biasgen's own buffers set the reference levels and drive only their own
* replica followers. The buffers under test copy them onto the array through
* copies of those followers, biased from the preamplifier and filter copies
* and from the offset DAC's copy, which this bench does not load.
Xbias    ibias ib_ota ib_pre ib_flt ib_dac ib_ofs ib_drv vpref vpoff vnref vnoff
+        vfp_bg vcn_bg vpsrc pd pdn vddb 0 biasgen
Vpd      pd           0        0
* 20 kohm stands in for the replica diode that feeds each buffer
Rsp      vpref        inp      20k
Rsn      vnref        inn      20k

* replica follower currents, 40 uA each as in biasgen
XMbd     nbd  nbd  0    0    sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58
Vbd      ib_ofs       nbd      0
XMsp     outp nbd  0    0    sky130_fd_pr__nfet_g5v0d10v5 W=80 L=4 nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32
XMpd     pdd  nbd  0    0    sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58
XMpp     pdd  pdd  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 as=5.8  ad=5.8  ps=40.58  pd=40.58
XMsn     outn pdd  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 W=80 L=4 nf=4 as=23.2 ad=23.2 ps=162.32 pd=162.32

* -----------------------------------------------------------------------------
* Buffers, replica followers and loop breaks
* -----------------------------------------------------------------------------
Xbp      inp fbp gp ib_pre vdd pdn vdd 0 levelbuf
XMfr     vdd  gp   outp 0    sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 as=2.9   ad=2.9   ps=20.58 pd=20.58
Vinjp    outp         fbp      0        ac 0
Iinjp    0            fbp      0        ac 0
Xbn      inn fbn gn ib_flt 0 pdn vdd 0 levelbuf
XMcr     0    gn   outn outn sky130_fd_pr__pfet_g5v0d10v5 W=18 L=0.5 nf=1 as=5.22 ad=5.22 ps=36.58 pd=36.58
XCqp     outp vdd  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCqn     outn 0    sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Vinjn    outn         fbn      0        ac 0
Iinjn    0            fbn      0        ac 0
* 50 fC in 3 ns, the charge that the driver's follower gates take through an
* edge: the driver bench's meters on vfp and vcn read at most 44 fC out of vfp
* and 24 fC into vcn at tt, and 42 and 20 fC at fast, integrated over the edge
Istepp   gp           0        pulse(0 16.7u 200n 0.1n 0.1n 2.9n 1)
Istepn   0            gn       pulse(0 16.7u 200n 0.1n 0.1n 2.9n 1)

* -----------------------------------------------------------------------------
* Loads: driver held in phase A, bias DAC cascode, array, plate, bias loop
* -----------------------------------------------------------------------------
Vclk     clkin        0        {vdd}
Rclk     clkin        clk      50
Xdrv     clk pa pb na nb gp vpoff gn vnoff ib_drv pd pdn vdd 0 chopdrv
Xdac     ib_dac bias0 bias1 bias2 bias3 bias4 vpsrc outp vdd 0 biasdac
Xstages  t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vpsrc ng pa pb na nb outp outn vdd 0 stages
Xota     s1 vref ng ib_ota pd pdn vdd 0 ota
Xcomp    ng b3 0 loopcomp
Xplate   t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 s1 s2 bfield 0 hall_plate

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cwoutp   outp         0        100f
Cwoutn   outn         0        100f
Cwgp     gp           0        100f
Cwgn     gn           0        100f
Cwpa     pa           0        50f
Cwpb     pb           0        50f
Cwna     na           0        50f
Cwnb     nb           0        50f
Cws1     s1           0        30f
Cwng     ng           0        50f
Cwvref   vref         0        100f

.control
save v(outp) v(fbp) v(outn) v(fbn) v(inp) v(inn) v(gp) v(gn) i(vinjp) i(vinjn) i(vddb)

* quiescent point
op
let offset_p_mv = (v(outp)-v(inp))*1e3
let offset_n_mv = (v(outn)-v(inn))*1e3
let biasgen_ua  = i(vddb)*1e6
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
set zout_ohm = $&zout_ohm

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

* load step, peak deviation within a half period
tran 0.1n 330n
foreach level gp gn outp outn
  meas tran held find v($level) at=195n > /dev/null
  meas tran high max  v($level) from=200n to=325n > /dev/null
  meas tran low  min  v($level) from=200n to=325n > /dev/null
  let step_$level = 1e3*max(abs(high - held), abs(held - low))
end
echo "vpcas replica step $&step_outp mV"
echo "vncas replica step $&step_outn mV"

* figures
echo "zout_ohm = $zout_ohm"
echo "step_mv = $&step_gp"
echo "step_mv = $&step_gn"
.endc

.end
