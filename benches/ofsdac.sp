ofsdac bench
* -----------------------------------------------------------------------------
* ofsdac.sp : offset DAC transfer at the preamplifier output, every code
* -----------------------------------------------------------------------------
.include ../circuits/ofsdac.spice
.include ../circuits/preamp.spice
.include ../circuits/gainnet.spice

* supplies and references
Vdd   vdd   0     {vdd}
Vref  vrefs 0     {vref}
Rref  vrefs vref  100

* IBIAS copies, 10 uA each
Iofs  vdd   ibofs 10u
Rofs  vdd   ibofs 10Meg
Ipre  vdd   ibpre 10u
Rpre  vdd   ibpre 10Meg

* code pins through 1 kohm
Vo0   o0    0     0
Vo1   o1    0     0
Vo2   o2    0     0
Vo3   o3    0     0
Vo4   o4    0     0
Vo5   o5    0     0
Ro0   o0    ofs0  1k
Ro1   o1    ofs1  1k
Ro2   o2    ofs2  1k
Ro3   o3    ofs3  1k
Ro4   o4    ofs4  1k
Ro5   o5    ofs5  1k

* sensing contact S2 at VREF, through the plate's resistance
Rsrc  vref  inp   1.5k

* DAC in the preamplifier's feedback
Xdac  ibofs ofs0  ofs1  ofs2  ofs3  ofs4  ofs5  fbdac vdd   0     ofsdac
Vfb   fbdac fb    0
Vpd   pd    0     0
Vpdn  pdn   0     {vdd}
Xamp  inp   fb    pout  ibpre pd    pdn   vdd   0     preamp
Xnet  pout  fb    vref  0     gainnet

* The Sallen-Key filter draws no DC current, so pout carries only its wire.
Cwpo  pout  0     30f

* Newton converges from here without gmin stepping, five times faster.
.nodeset v(pout)={vref} v(fb)={vref} v(inp)={vref} v(ibpre)=1 v(ibofs)=0.9
.nodeset v(xamp.mg)={vdd-1.57} v(xamp.n1)={vdd-1.54} v(xamp.tail)={vref-1.12}
.nodeset v(xdac.pd)={vdd-1.65} v(xdac.pd1)={vdd-0.1} v(xdac.pd2)={vdd-0.22}

.control
save v(pout) v(vref) i(vfb)

* every code by operating point
let step = 0
let high = @vdd[dc]
setplot new
set results = $curplot
let pout_v = vector(64)
let dac_i = vector(64)
while step < 64
  let bit0 = floor(step / 1) - 2 * floor(step / 2)
  let bit1 = floor(step / 2) - 2 * floor(step / 4)
  let bit2 = floor(step / 4) - 2 * floor(step / 8)
  let bit3 = floor(step / 8) - 2 * floor(step / 16)
  let bit4 = floor(step / 16) - 2 * floor(step / 32)
  let bit5 = floor(step / 32) - 2 * floor(step / 64)
  let level0 = bit0 * high
  let level1 = bit1 * high
  let level2 = bit2 * high
  let level3 = bit3 * high
  let level4 = bit4 * high
  let level5 = bit5 * high
  alter vo0 dc = $&level0
  alter vo1 dc = $&level1
  alter vo2 dc = $&level2
  alter vo3 dc = $&level3
  alter vo4 dc = $&level4
  alter vo5 dc = $&level5
  op
  let {$results}.pout_v[step] = v(pout) - v(vref)
  let {$results}.dac_i[step] = i(vfb)
  destroy $curplot
  let step = step + 1
end

* table of output against code
setplot $results
let code = vector(64)
setscale code
wrdata ofsdac.txt pout_v dac_i
.endc
.end
