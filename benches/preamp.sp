preamp loop gain
* -----------------------------------------------------------------------------
* preamp.sp : preamplifier loop gain, gain and bandwidth
* -----------------------------------------------------------------------------

.include ../circuits/preamp.spice
.include ../circuits/gainnet.spice
.include ../circuits/sallenkey.spice
.include ../circuits/filteramp.spice

* supplies and bias
Vdd   vdd   0     {vdd}
Vref  vrefs 0     {vref}
Rref  vrefs vref  50
Ibn   vdd   ibn   10u
Rbn   vdd   ibn   10Meg

* sensing contact S2
Vsig  sig   vref  0     ac 0
Rsrc  sig   inp   1.5k  noisy=0

* amplifier and loop break
Vpd   pd    0     0
Vpdn  pdn   0     {vdd}
Xamp  inp   fb    ao    ibn   pd    pdn   vdd   0     preamp
Vinj  ld    ao    0     ac 0
Iinj  0     ao    0     ac 0
Xnet  ld    fb    vref  0     gainnet

* Sallen-Key filter and its output load
Ifl   vdd   ibf   10u
Rfl   vdd   ibf   10Meg
Xsk   ld    pos   out   0     sallenkey
Xfa   pos   out   out   ibf   pd    pdn   vdd   0     filteramp
Cout  out   vref  10p
Rout  out   vref  50k
Cwire ld    0     30f

.control
save v(ld) v(ao) v(vref) v(sig) i(vinj) i(vdd) inoise_spectrum

* quiescent point
op
let idd_ua    = -i(vdd)*1e6
let offset_uv = (v(ld)-v(vref))/51.2*1e6
echo "idd_ua = $&idd_ua"
echo "offset_uv = $&offset_uv"

* closed-loop gain
alter @vsig[acmag] = 1
ac dec 20 100 100Meg
let gain_vec = db((v(ld)-v(vref))/(v(sig)-v(vref)))
meas ac gain_db find gain_vec at=1k
let corner_db = gain_db-3
meas ac bw_hz when gain_vec=$&corner_db fall=1
let bw_khz = bw_hz/1e3
echo "bw_khz = $&bw_khz"

* voltage injection
alter @vsig[acmag] = 0
alter @vinj[acmag] = 1
ac dec 20 1k 1G
set voltage_plot = $curplot
let tv = -v(ao)/v(ld)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 1G
let current_forward = -i(vinj)
let ti = (1-current_forward)/current_forward

* double injection, margin from the tables
let tv = {$voltage_plot}.tv
let tvre = real(tv)
let tvim = imag(tv)
let tire = real(ti)
let tiim = imag(ti)
wrdata preamp_a.txt tvre tvim tire tiim

* input-referred noise
noise v(ld) vsig lin 1 100k 100k
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"

.endc
.end
