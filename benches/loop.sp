loop bench
* -----------------------------------------------------------------------------
* loop.sp : plate bias loop gain in each held phase at codes 0, 16, 31
* -----------------------------------------------------------------------------
* Middlebrook double injection between the OTA output and the sink gate line.
* The loop is built from the blocks that riesh wires, so the probe can sit
* between them.
.include ../circuits/biasgen.spice
.include ../circuits/biasdac.spice
.include ../circuits/chopdrv.spice
.include ../circuits/stages.spice
.include ../circuits/ota.spice
.include ../circuits/loopcomp.spice
.include $ROOT/benches/hall_plate.spice

.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
.param bias_code = 16

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Rref    vrefin vref 50
Ibias   vdd    ibias 10u
Ribias  vdd    ibias 10meg
Vclk    clkin  0 dc {vdd}
Rclk    clkin  clk 50
Vfield  bfield 0 dc 0
Vb0 bias0 0 {vdd * bit(bias_code, 0)}
Vb1 bias1 0 {vdd * bit(bias_code, 1)}
Vb2 bias2 0 {vdd * bit(bias_code, 2)}
Vb3 bias3 0 {vdd * bit(bias_code, 3)}
Vb4 bias4 0 {vdd * bit(bias_code, 4)}

Xbias ibias ib_ota ib_pre ib_flt ib_dac ib_ofs ib_drv vpcas vpoff vncas vnoff
+ vfp vcn vpsrc pd pdn vdd 0 biasgen
Vpd pd 0 0
Xdac ib_dac bias0 bias1 bias2 bias3 bias4 vpsrc vpcas vdd 0 biasdac
Xdrive clk pa pb na nb vfp vpoff vcn vnoff ib_drv pd pdn vdd 0 chopdrv
Xstages t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 vpsrc ng pa pb na nb vpcas vncas vdd 0
+ stages
Xota s1 vref oa ib_ota pd pdn vdd 0 ota
Xcomp ng b3 0 loopcomp
Xplate t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 s1 s2 bfield 0 hall_plate

* loads on the unused bias outputs and the preamplifier input
Rpre ib_pre 0 80k
Rflt ib_flt 0 80k
Rofs ib_ofs 0 80k
Cs2  s2     0 2p

* top level wire loads
Cws1 s1 0 30f
Cws2 s2 0 30f
Cwng ng 0 50f

* probe
Vprobe oa ng dc 0 ac 0
Iprobe 0 ng dc 0 ac 0

.control
foreach code 0 16 31
  alterparam bias_code = $code
  reset

  alter iprobe acmag = 0
  alter vprobe acmag = 1
  ac dec 20 1m 1g
  set voltage_plot = $curplot
  let tv = -v(oa) / v(ng)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1m 1g
  let tv = {$voltage_plot}.tv
  let ti = -i(vprobe) / (1 + i(vprobe))
  let tvre = real(tv)
  let tvim = imag(tv)
  let tire = real(ti)
  let tiim = imag(ti)
  wrdata loop_a_{$code}.txt tvre tvim tire tiim

  alter vclk dc = 0
  alter iprobe acmag = 0
  alter vprobe acmag = 1
  ac dec 20 1m 1g
  set voltage_plot = $curplot
  let tv = -v(oa) / v(ng)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1m 1g
  let tv = {$voltage_plot}.tv
  let ti = -i(vprobe) / (1 + i(vprobe))
  let tvre = real(tv)
  let tvim = imag(tv)
  let tire = real(ti)
  let tiim = imag(ti)
  wrdata loop_b_{$code}.txt tvre tvim tire tiim
end
.endc
.end
