filter bench
* -----------------------------------------------------------------------------
* filter.sp : follower loop gain and low-pass response
* -----------------------------------------------------------------------------

.include ../circuits/sallenkey.spice
.include ../circuits/filteramp.spice

* supplies and bias
Vvdd  vdd    0    {vdd}
Vvref vrefin 0    {vref}
Rvref vrefin vref 50
Ibn   vdd    ibn  10u
Rbn   vdd    ibn  10meg

* input from the preamplifier
Vin source vref dc 0 ac 0
Rin source in   200

* filter, follower broken at the amplifier output
Xnetwork in  pos out    0             sallenkey
Vpd      pd  0      0
Vpdn     pdn 0      {vdd}
Xamp     pos out ampout ibn pd  pdn vdd 0 filteramp
Vx       ampout out     dc 0 ac 0
Ix       0      out     dc 0 ac 0

* output load
Cload out 0    10p
Rload out vref 50k

.control
set noaskquit

* supply current at the reference level
save vvdd#branch
op
let idd = -i(vvdd) * 1e6
echo "idd_ua = $&idd"

* loop gain by double injection, at the range ends and the pair handover
save out ampout vx#branch
foreach offset -0.6 -0.45 -0.3 0 0.6
  alter vin dc = $offset
  alter vx acmag = 1
  alter ix acmag = 0
  ac dec 20 1m 1g
  let tv = -v(ampout) / v(out)
  set voltage_plot = $curplot
  alter vx acmag = 0
  alter ix acmag = 1
  ac dec 20 1m 1g
  let ti = -i(vx) / (1 + i(vx))
  let tv = {$voltage_plot}.tv
  let tvre = real(tv)
  let tvim = imag(tv)
  let tire = real(ti)
  let tiim = imag(ti)
  set table = "filter_{$offset}.txt"
  wrdata $table tvre tvim tire tiim
end

* low-pass response from the input
alter vin dc = 0
alter vin acmag = 1
alter vx acmag = 0
alter ix acmag = 0
save in out
ac dec 50 1k 100meg
let response = v(out) / v(in)
let gain_db = db(response)
meas ac passband find gain_db at = 1k
meas ac peak max gain_db
let gain_rel = gain_db - passband
meas ac f3db when gain_rel = -3
meas ac gain_4m find gain_db at = 4meg
let f3db_khz = f3db / 1e3
let attenuation = -gain_4m
let peaking = peak - passband
echo "f3db_khz = $&f3db_khz"
echo "att4m_db = $&attenuation"
echo "peak_db = $&peaking"

.endc

.end
