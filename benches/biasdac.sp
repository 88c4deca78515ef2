biasdac bench
* -----------------------------------------------------------------------------
* biasdac.sp : bias DAC transfer into one stage source, every code
* -----------------------------------------------------------------------------
.include ../circuits/biasdac.spice

* supplies and references
Vdd   vdd   0     {vdd}
Vref  vrefs 0     {vref}
Rref  vrefs vref  100

* IBIAS copy, 10 uA
Idac  vdd   ibdac 10u
Rdac  vdd   ibdac 10Meg

* cascode on level, near the buffer's output at tt
Vpcas vdd   pcs   1.85
Rpcas pcs   vpcas 1k

* code pins through 1 kohm
Vb0   b0    0     0
Vb1   b1    0     0
Vb2   b2    0     0
Vb3   b3    0     0
Vb4   b4    0     0
Rb0   b0    bias0 1k
Rb1   b1    bias1 1k
Rb2   b2    bias2 1k
Rb3   b3    bias3 1k
Rb4   b4    bias4 1k

* DAC
Xdac  ibdac bias0 bias1 bias2 bias3 bias4 vpsrc vpcas vdd 0 biasdac

* one stage source with its degeneration and cascode, as in stages
XRp   vdd   sp    0     sky130_fd_pr__res_high_po w=20 l=29.6
XMp   cp    vpsrc sp    vdd sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=2 nf=50 as=290 ad=290 ps=2029 pd=2029
XMpc  top   vpcas cp    vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.5 nf=8 as=46.4 ad=46.4 ps=324.6 pd=324.6
Cwvp  vpsrc 0     100f

* strip, half its resistance to S1 at VREF
Vtop  top   strip 0
Rstr  strip vref  800

.control
save i(vtop)

* every code by operating point
let step = 0
let high = @vdd[dc]
setplot new
set results = $curplot
let stage_i = vector(32)
while step < 32
  let bit0 = floor(step / 1) - 2 * floor(step / 2)
  let bit1 = floor(step / 2) - 2 * floor(step / 4)
  let bit2 = floor(step / 4) - 2 * floor(step / 8)
  let bit3 = floor(step / 8) - 2 * floor(step / 16)
  let bit4 = floor(step / 16) - 2 * floor(step / 32)
  let level0 = bit0 * high
  let level1 = bit1 * high
  let level2 = bit2 * high
  let level3 = bit3 * high
  let level4 = bit4 * high
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  op
  let {$results}.stage_i[step] = i(vtop)
  destroy $curplot
  let step = step + 1
end

* table of stage current against code
setplot $results
let code = vector(32)
setscale code
wrdata biasdac.txt stage_i
.endc
.end
