plate check
* -----------------------------------------------------------------------------
* plate_check.sp : plate resistance and Hall gain with ideal sources
* -----------------------------------------------------------------------------
.include ../../benches/hall_plate.spice

* strip sets shorted, 1 mA from top to bottom, for the resistance
Itop 0 top dc 1m
Vbot bot 0 dc 0
Rt1 top t1 1e-3
Rt2 top t2 1e-3
Rt3 top t3 1e-3
Rt4 top t4 1e-3
Rt5 top t5 1e-3
Rb1 b1 bot 1e-3
Rb2 b2 bot 1e-3
Rb3 b3 bot 1e-3
Rb4 b4 bot 1e-3
Rb5 b5 bot 1e-3
Vfield bfield 0 dc 0.02
X1 t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 s1 s2 bfield 0 hall_plate
Rl1 s1 0 1e9
Rl2 s2 0 1e9

* each strip fed by its own source and sink, S1 held at ground, as in the channel
Ih1 0 h1 dc 0.2m
Ih2 0 h2 dc 0.2m
Ih3 0 h3 dc 0.2m
Ih4 0 h4 dc 0.2m
Ih5 0 h5 dc 0.2m
Ik1 k1 0 dc 0.2m
Ik2 k2 0 dc 0.2m
Ik3 k3 0 dc 0.2m
Ik4 k4 0 dc 0.2m
Ik5 k5 0 dc 0.2m
Vhold hs1 0 dc 0
X2 h1 h2 h3 h4 h5 k1 k2 k3 k4 k5 hs1 hs2 bfield 0 hall_plate
Rl3 hs2 0 1e9

.control
option temp = 30
op
let r30 = v(top) / 1m
let hall = (v(hs2) - v(hs1)) / (1m * 0.02)
echo "plate.r30_ohm = $&r30"
echo "plate.hall_v_per_at = $&hall"
alter vfield dc = -0.02
op
let hallneg = (v(hs2) - v(hs1)) / (1m * -0.02)
echo "plate.hall_neg_v_per_at = $&hallneg"
option temp = 125
alter vfield dc = 0.02
op
let r125 = v(top) / 1m
echo "plate.r125_ohm = $&r125"
.endc
.end
