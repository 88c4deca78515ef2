* -----------------------------------------------------------------------------
* hall_plate.spice : five-strip horizontal Hall plate bench model
* -----------------------------------------------------------------------------
*
* Geometry after Horizontal Hall Effect Sensor with High Maximum Absolute
* Sensitivity, sections I-C and III: active zone W 39 um by L 9 um, strips of
* width w 3 um and length l 0.2 um, n = 5, sheet 1250 ohm/sq. Equation (8)
* gives 322 ohm between the strip sets, 1609 ohm per strip.
*
* Each strip is a series chain top contact, active zone, bottom contact. The
* active zone of strip k carries its Hall EMF 117 V/AT x I(k) x B across its
* width, split in halves around the strip's mid node, and the mid nodes are
* joined laterally through the well, so a mismatch between stages shows up as
* offset at the sensing contacts. The sensing contacts S1 and S2 sit on the
* two long ends of the zone. bfield is a bench node in tesla.

.subckt hall_plate t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 s1 s2 bfield vss

* -----------------------------------------------------------------------------
* Element values
* -----------------------------------------------------------------------------
* contact   1250 * (0.2/3)          per strip end
* zone      1250 * 9/7.8            per strip, split at mid
* lateral   1250 * 7.8/9            between neighbouring mid nodes
* sense     1250 * 3.9/9            mid of an end strip to its sensing contact
* well      ps2nw, 0.0916 fF/um2 and 0.582 fF/um at zero bias, about 70 fF
*           at 1.5 V reverse over 530 um2 and 108 um, 7 fF per zone node
.param rcontact = 83.33
.param rzone    = 1442.3
.param rlateral = 1083.3
.param rsense   = 541.7
.param cwell    = 7f
.param sihall   = 117

.model rnwell r tnom=30 tc1=1.483e-3 tc2=7.824e-6

* -----------------------------------------------------------------------------
* Strips
* -----------------------------------------------------------------------------
Rt1 t1 u1 rnwell r={rcontact}
Vi1 u1 v1 0
Ru1 v1 m1 rnwell r={rzone/2}
Rd1 m1 d1 rnwell r={rzone/2}
Rb1 d1 b1 rnwell r={rcontact}

Rt2 t2 u2 rnwell r={rcontact}
Vi2 u2 v2 0
Ru2 v2 m2 rnwell r={rzone/2}
Rd2 m2 d2 rnwell r={rzone/2}
Rb2 d2 b2 rnwell r={rcontact}

Rt3 t3 u3 rnwell r={rcontact}
Vi3 u3 v3 0
Ru3 v3 m3 rnwell r={rzone/2}
Rd3 m3 d3 rnwell r={rzone/2}
Rb3 d3 b3 rnwell r={rcontact}

Rt4 t4 u4 rnwell r={rcontact}
Vi4 u4 v4 0
Ru4 v4 m4 rnwell r={rzone/2}
Rd4 m4 d4 rnwell r={rzone/2}
Rb4 d4 b4 rnwell r={rcontact}

Rt5 t5 u5 rnwell r={rcontact}
Vi5 u5 v5 0
Ru5 v5 m5 rnwell r={rzone/2}
Rd5 m5 d5 rnwell r={rzone/2}
Rb5 d5 b5 rnwell r={rcontact}

* -----------------------------------------------------------------------------
* Hall EMF, half on each side of a mid node
* -----------------------------------------------------------------------------
Bl1 m1 l1 v = {sihall/2} * i(Vi1) * v(bfield)
Br1 r1 m1 v = {sihall/2} * i(Vi1) * v(bfield)
Bl2 m2 l2 v = {sihall/2} * i(Vi2) * v(bfield)
Br2 r2 m2 v = {sihall/2} * i(Vi2) * v(bfield)
Bl3 m3 l3 v = {sihall/2} * i(Vi3) * v(bfield)
Br3 r3 m3 v = {sihall/2} * i(Vi3) * v(bfield)
Bl4 m4 l4 v = {sihall/2} * i(Vi4) * v(bfield)
Br4 r4 m4 v = {sihall/2} * i(Vi4) * v(bfield)
Bl5 m5 l5 v = {sihall/2} * i(Vi5) * v(bfield)
Br5 r5 m5 v = {sihall/2} * i(Vi5) * v(bfield)

* -----------------------------------------------------------------------------
* Lateral well
* -----------------------------------------------------------------------------
Rs1 s1 l1 rnwell r={rsense}
Rl12 r1 l2 rnwell r={rlateral}
Rl23 r2 l3 rnwell r={rlateral}
Rl34 r3 l4 rnwell r={rlateral}
Rl45 r4 l5 rnwell r={rlateral}
Rs2 r5 s2 rnwell r={rsense}

* -----------------------------------------------------------------------------
* Well capacitance to substrate
* -----------------------------------------------------------------------------
Cu1 u1 vss {cwell}
Cd1 d1 vss {cwell}
Cu2 u2 vss {cwell}
Cd2 d2 vss {cwell}
Cu3 u3 vss {cwell}
Cd3 d3 vss {cwell}
Cu4 u4 vss {cwell}
Cd4 d4 vss {cwell}
Cu5 u5 vss {cwell}
Cd5 d5 vss {cwell}

.ends hall_plate
