chopdrv bench
* -----------------------------------------------------------------------------
* chopdrv.sp : chopper driver on the bias chain's levels and the array
* -----------------------------------------------------------------------------

.include ../circuits/biasgen.spice
.include ../circuits/biasdac.spice
.include ../circuits/chopdrv.spice
.include ../circuits/stages.spice
.include ../circuits/ota.spice
.include ../circuits/loopcomp.spice
.include $ROOT/benches/hall_plate.spice

.param bias_code = 16
.param edge      = 1n

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vdd      vdd          0        {vdd}
Vdrv     vdd          vdd_drv  0
Ibias    vdd          ibias    10u
Ribias   vdd          ibias    10meg
Vrefsrc  vrefin       0        {vref}
Rref     vrefin       vref     100
Vfield   bfield       0        0

* -----------------------------------------------------------------------------
* Clock through 50 ohm, 50% duty at mid-swing
* -----------------------------------------------------------------------------
Vclk     clkin        0        pulse(0 {vdd} 10n {edge} {edge} {125n - edge} 250n)
Rclk     clkin        clk      50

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
* Bias chain and driver
* -----------------------------------------------------------------------------
* the meters read each level's current out of biasgen
Xbias    ibias ib_ota ib_pre ib_flt ib_dac ib_ofs ib_drv vpcas vpoff_bg vncas vnoff_bg
+        vfp_bg vcn_bg vpsrc pd pdn vdd 0 biasgen
Vpd      pd           0        0
Vmfp     vfp_bg       vfp      0
Vmpoff   vpoff_bg     vpoff    0
Vmcn     vcn_bg       vcn      0
Vmnoff   vnoff_bg     vnoff    0
Xdac     ib_dac bias0 bias1 bias2 bias3 bias4 vpsrc vpcas vdd 0 biasdac
Xdut     clk pa pb na nb vfp vpoff vcn vnoff ib_drv pd pdn vdd_drv 0 chopdrv

* -----------------------------------------------------------------------------
* Array, plate and bias loop
* -----------------------------------------------------------------------------
Xstages  t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vpsrc ng pa pb na nb vpcas vncas vdd 0 stages
Xota     s1 vref ng ib_ota pd pdn vdd 0 ota
Xcomp    ng b3 0 loopcomp
Xplate   t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 s1 s2 bfield 0 hall_plate

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
* gate buses from the driver to the array
Cwpa     pa           0        50f
Cwpb     pb           0        50f
Cwna     na           0        50f
Cwnb     nb           0        50f
Cws1     s1           0        30f
Cwng     ng           0        50f
Cwvref   vref         0        100f

.options method=gear

.control
save v(pa) v(pb) v(na) v(nb) v(vpcas) v(vncas) i(vdrv) i(vmfp) i(vmpoff) i(vmcn) i(vmnoff)

let edge_min = 1
let edge_max = 0
let cross_p  = 0
let cross_n  = 0
let skew     = 0
let idd      = 0
let period   = 250e-9

* 1 ns and 5 ns CLK edges
foreach clock_edge 1n 5n
  alterparam edge = $clock_edge
  reset
  tran 20p 2.02u 0 50p

* window of four periods, from the CLK rise at mid-swing
  let start = 10e-9 + $clock_edge/2 + 4*period
  let stop  = start + 4*period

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

* crossings against the on levels at the same instant
    meas tran tx_p   when v(pa)=v(pb) cross=1 td=$&t0 > /dev/null
    meas tran vx_p   find v(pa) at=$&tx_p > /dev/null
    meas tran ref_xp find v(vpcas) at=$&tx_p > /dev/null
    meas tran tx_n   when v(na)=v(nb) cross=1 td=$&t0 > /dev/null
    meas tran vx_n   find v(na) at=$&tx_n > /dev/null
    meas tran ref_xn find v(vncas) at=$&tx_n > /dev/null

* on levels at the end of the half period
    meas tran ref_p find v(vpcas) at=$&t1 > /dev/null
    meas tran ref_n find v(vncas) at=$&t1 > /dev/null

* leading lines
    if after_pa < after_pb
      let lead_p  = t50_pa
      let held_pa = after_pa
      let ref_pa  = ref_p
    else
      let lead_p  = t50_pb
      let held_pb = after_pb
      let ref_pb  = ref_p
    end
    if after_na > after_nb
      let lead_n  = t50_na
      let held_na = after_na
      let ref_na  = ref_n
    else
      let lead_n  = t50_nb
      let held_nb = after_nb
      let ref_nb  = ref_n
    end

* worst so far
    if abs(vx_p - ref_xp) > cross_p
      let cross_p = abs(vx_p - ref_xp)
    end
    if abs(vx_n - ref_xn) > cross_n
      let cross_n = abs(vx_n - ref_xn)
    end
    if abs(lead_p - lead_n) > skew
      let skew = abs(lead_p - lead_n)
    end
    let k = k + 1
  end

* each line's held on level against vpcas or vncas
  foreach line pa pb na nb
    if $line = pa or $line = pb
      set level = vpcas
    else
      set level = vncas
    end
    let held  = floor(held_$line*1e4 + 0.5)/1e4
    let ref   = floor(ref_$line*1e4 + 0.5)/1e4
    let apart = floor((held_$line - ref_$line)*1e4 + 0.5)/10
    echo "$line held $&held V, $level $&ref V, $&apart mV at $clock_edge edges"
  end

* driver supply current
  meas tran idd_run avg i(vdrv) from=$&start to=$&stop > /dev/null
  if idd_run > idd
    let idd = idd_run
  end

* level currents out of biasgen, negative where biasgen sinks
  foreach port fp poff cn noff
    meas tran level avg i(vm$port) from=$&start to=$&stop > /dev/null
    let level_ua = level*1e6
    echo "v$port at $clock_edge edges: $&level_ua uA"
  end
end

* figures
let edge_min = edge_min*1e9
let edge_max = edge_max*1e9
let cross_p  = cross_p*1e3
let cross_n  = cross_n*1e3
let skew     = skew*1e9
let idd      = idd*1e6
* Print names without the bench prefix: signoff ignores chopdrv.NAME lines,
* as the bench shares its name with the cell, and reads NAME as chopdrv.NAME.
echo "edge_min_ns = $&edge_min"
echo "edge_max_ns = $&edge_max"
echo "cross_p_mv = $&cross_p"
echo "cross_n_mv = $&cross_n"
echo "skew_ns = $&skew"
echo "idd_ua = $&idd"
.endc

.end
