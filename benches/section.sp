section bench
* -----------------------------------------------------------------------------
* section.sp : preamplifier gain, offset steps and filter response
* -----------------------------------------------------------------------------
.include ../circuits/preamp.spice
.include ../circuits/gainnet.spice
.include ../circuits/ofsdac.spice
.include ../circuits/sallenkey.spice
.include ../circuits/filteramp.spice

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vref  vrefs 0     {vref}
Rref  vrefs vref  100
Ipre  vdd   ibpre 10u
Rpre  vdd   ibpre 10Meg
Iofs  vdd   ibofs 10u
Rofs  vdd   ibofs 10Meg
Ifl   vdd   ibf   10u
Rfl   vdd   ibf   10Meg

* -----------------------------------------------------------------------------
* Offset code pins through 1 kohm, code 32
* -----------------------------------------------------------------------------
Vo0   o0    0     0
Vo1   o1    0     0
Vo2   o2    0     0
Vo3   o3    0     0
Vo4   o4    0     0
Vo5   o5    0     {vdd}
Ro0   o0    ofs0  1k
Ro1   o1    ofs1  1k
Ro2   o2    ofs2  1k
Ro3   o3    ofs3  1k
Ro4   o4    ofs4  1k
Ro5   o5    ofs5  1k

* -----------------------------------------------------------------------------
* Chain from S2 to OUT
* -----------------------------------------------------------------------------
* 1.5 kohm is the plate's output resistance at S2
Vsig  sig   vref  dc 0 ac 1
Rsrc  sig   s2    1.5k

Vpd   pd    0     0
Vpdn  pdn   0     {vdd}
Xamp  s2    fb    pout  ibpre pd    pdn   vdd   0     preamp
Xnet  pout  fb    vref  0     gainnet
Xdac  ibofs ofs0  ofs1  ofs2  ofs3  ofs4  ofs5  fb vdd 0 ofsdac
Xsk   pout  pos   out   0     sallenkey
Xfa   pos   out   out   ibf   pd    pdn   vdd   0     filteramp
Cout  out   vref  10p
Rout  out   vref  50k
Cws2  s2    0     30f
Cwpo  pout  0     30f

.nodeset v(pout)={vref} v(fb)={vref} v(s2)={vref} v(out)={vref} v(ibpre)=1 v(ibofs)=0.9
.nodeset v(xamp.mg)={vdd-1.57} v(xamp.n1)={vdd-1.54} v(xamp.tail)={vref-1.12}
.nodeset v(xdac.pd)={vdd-1.65} v(xdac.pd1)={vdd-0.1} v(xdac.pd2)={vdd-0.22}

.control
save v(pout) v(out) v(vref) v(sig)

* gain and offset at code 32
dc vsig -2m 2m 2m
let pout_low  = v(pout)[0] - v(vref)[0]
let pout_zero = v(pout)[1] - v(vref)[1]
let pout_high = v(pout)[2] - v(vref)[2]
let gain = (pout_high - pout_low) / 4m
let offset_mv = 1000 * pout_zero
echo "gain = $&gain"
echo "pout_offset_mv = $&offset_mv"

* offset steps, codes 0 and 63
let high = @vdd[dc]
set high = "$&high"
alter vo5 dc = 0
op
let code_low = v(pout) - v(vref)
set code_low = "$&code_low"

alter vo0 dc = $high
alter vo1 dc = $high
alter vo2 dc = $high
alter vo3 dc = $high
alter vo4 dc = $high
alter vo5 dc = $high
op
let code_high = v(pout) - v(vref)
let step_mv = 1000 * (code_high - $code_low) / 63
echo "ofs_step_mv = $&step_mv"

* response at code 32
alter vo0 dc = 0
alter vo1 dc = 0
alter vo2 dc = 0
alter vo3 dc = 0
alter vo4 dc = 0
ac dec 40 1k 10Meg
let response = (v(out) - v(vref)) / (v(sig) - v(vref))
let re = real(response)
let im = imag(response)
wrdata section.txt re im
.endc
.end
