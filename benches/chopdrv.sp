chopdrv bench
* -----------------------------------------------------------------------------
* chopdrv.sp : chopper driver edges, crossings, skew and currents
* -----------------------------------------------------------------------------

.include ../circuits/chopdrv.spice

* levels
.param vpcas = 'vdd-1.7'
.param vpoff = 'vdd-1.0'
.param vncas = 1.5
.param vnoff = 0.8

* supply and bias
Vdd      vdd          0        {vdd}

* clock
Vclk     clk_source   0        pulse(0 {vdd} 10n 1n 1n 124n 250n)
Rclk     clk_source   clk      50

* level sources
Vpcas    vpcas_ideal  0        {vpcas}
Rpcas    vpcas_ideal  vpcas    100
Vpoff    vpoff_ideal  0        {vpoff}
Rpoff    vpoff_ideal  vpoff    100
Vncas    vncas_ideal  0        {vncas}
Rncas    vncas_ideal  vncas    100
Vnoff    vnoff_ideal  0        {vnoff}
Rnoff    vnoff_ideal  vnoff    100

* driver
Xdut     clk pa pb na nb vpcas vpoff vncas vnoff vdd 0 chopdrv

* pair device bias
Vpsource p_source     0        'vdd-0.55'
Vpdrain  p_drain      0        2.0
Vpwell   p_well       0        {vdd}
Vnsource n_source     0        0.55
Vndrain  n_drain      0        1.1

* pa load
XPa1     p_drain  pa       p_source p_well   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPa2     p_drain  pa       p_source p_well   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPa3     p_drain  pa       p_source p_well   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPa4     p_drain  pa       p_source p_well   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64

* pb load
XPb1     p_drain  pb       p_source p_well   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPb2     p_drain  pb       p_source p_well   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPb3     p_drain  pb       p_source p_well   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64
XPb4     p_drain  pb       p_source p_well   sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 as=46.4 ad=46.4 ps=324.64 pd=324.64

* na load
XNa1     n_drain  na       n_source 0        sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNa2     n_drain  na       n_source 0        sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNa3     n_drain  na       n_source 0        sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNa4     n_drain  na       n_source 0        sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32

* nb load
XNb1     n_drain  nb       n_source 0        sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNb2     n_drain  nb       n_source 0        sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNb3     n_drain  nb       n_source 0        sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32
XNb4     n_drain  nb       n_source 0        sky130_fd_pr__nfet_g5v0d10v5 w=60  l=0.5 nf=4 as=17.4 ad=17.4 ps=122.32 pd=122.32

* line wiring
Cwpa     pa       0        50f
Cwpb     pb       0        50f
Cwna     na       0        50f
Cwnb     nb       0        50f

.control
save v(pa) v(pb) v(na) v(nb) i(Vdd) i(Vpcas) i(Vpoff) i(Vncas) i(Vnoff)
tran 20p 2.02u 0 50p

* window, four periods
let start    = 1.0105e-6
let stop     = 2.0105e-6
let period   = 250e-9

let edge_min = 1
let edge_max = 0
let cross_p  = 0
let cross_n  = 0
let skew     = 0

* each clock edge
let k = 0
while k < 8
  let t0 = start + k*period/2 - 3e-9
  let t1 = t0 + period/2

* edges of each line
  foreach line pa pb na nb
    meas tran lv_before find v($line) at=$&t0 > /dev/null
    meas tran lv_after  find v($line) at=$&t1 > /dev/null
    let v10 = lv_before + 0.1*(lv_after - lv_before)
    let v50 = lv_before + 0.5*(lv_after - lv_before)
    let v90 = lv_before + 0.9*(lv_after - lv_before)
    meas tran edge trig v($line) val=$&v10 cross=1 td=$&t0 targ v($line) val=$&v90 cross=1 td=$&t0 > /dev/null
    meas tran t50 when v($line)=$&v50 cross=1 td=$&t0 > /dev/null
    let after_$line = lv_after
    let t50_$line   = t50
    if edge < edge_min
      let edge_min = edge
    end
    if edge > edge_max
      let edge_max = edge
    end
  end

* crossings
  meas tran tx_p when v(pa)=v(pb) cross=1 td=$&t0 > /dev/null
  meas tran vx_p find v(pa) at=$&tx_p > /dev/null
  meas tran tx_n when v(na)=v(nb) cross=1 td=$&t0 > /dev/null
  meas tran vx_n find v(na) at=$&tx_n > /dev/null

* leading lines
  if after_pa < after_pb
    let on_p   = after_pa
    let lead_p = t50_pa
  else
    let on_p   = after_pb
    let lead_p = t50_pb
  end
  if after_na > after_nb
    let on_n   = after_na
    let lead_n = t50_na
  else
    let on_n   = after_nb
    let lead_n = t50_nb
  end

* worst so far
  if abs(vx_p - on_p) > cross_p
    let cross_p = abs(vx_p - on_p)
  end
  if abs(vx_n - on_n) > cross_n
    let cross_n = abs(vx_n - on_n)
  end
  if abs(lead_p - lead_n) > skew
    let skew = abs(lead_p - lead_n)
  end
  let k = k + 1
end

* supply current
meas tran idd avg i(Vdd) from=$&start to=$&stop > /dev/null
let idd = -idd*1e6

* level port currents
* Current out of each port, negative where the port sinks.
foreach port pcas poff ncas noff
  meas tran level avg i(V$port) from=$&start to=$&stop > /dev/null
  let avg_$port = -level*1e6
end

* figures
let edge_min = edge_min*1e9
let edge_max = edge_max*1e9
let cross_p  = cross_p*1e3
let cross_n  = cross_n*1e3
let skew     = skew*1e9
* Print names without the bench prefix: signoff ignores chopdrv.NAME lines,
* as the bench shares its name with the cell, and reads NAME as chopdrv.NAME.
echo "edge_min_ns = $&edge_min"
echo "edge_max_ns = $&edge_max"
echo "cross_p_mv = $&cross_p"
echo "cross_n_mv = $&cross_n"
echo "skew_ns = $&skew"
echo "idd_ua = $&idd"
echo "vpcas_ua = $&avg_pcas"
echo "vpoff_ua = $&avg_poff"
echo "vncas_ua = $&avg_ncas"
echo "vnoff_ua = $&avg_noff"
.endc

.end
