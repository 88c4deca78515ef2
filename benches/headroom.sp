headroom bench
* -----------------------------------------------------------------------------
* headroom.sp : supply staircase at bias code 31, VREF at VDD/2
* -----------------------------------------------------------------------------
* The supply falls from 0.3 V above the corner's to 0.3 V below it in 50 mV
* steps of 2 us. Each step holds +10 mT, then -10 mT, for 1 us.
* IBIAS is held stiff, because the reference's own drift is judged by the
* sensitivity rows and would otherwise read as lost headroom.
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 31
.param ofs_code  = 32
.param top = {vdd + 0.3}
.param ibias_shunt = 1e12

Vdd     vdd    0 pwl(0 {top}
+ 2u {top}       2.05u {top - 0.05}  4u {top - 0.05}  4.05u {top - 0.10}
+ 6u {top - 0.10} 6.05u {top - 0.15} 8u {top - 0.15} 8.05u {top - 0.20}
+ 10u {top - 0.20} 10.05u {top - 0.25} 12u {top - 0.25} 12.05u {top - 0.30}
+ 14u {top - 0.30} 14.05u {top - 0.35} 16u {top - 0.35} 16.05u {top - 0.40}
+ 18u {top - 0.40} 18.05u {top - 0.45} 20u {top - 0.45} 20.05u {top - 0.50}
+ 22u {top - 0.50} 22.05u {top - 0.55} 24u {top - 0.55} 24.05u {top - 0.60}
+ 26u {top - 0.60})
Brefsrc vrefin 0 v = v(vdd) / 2
Vclk    clkin  0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Vfield  bfield 0 pulse(10m -10m 1u 10n 10n 0.99u 2u)

.options method=gear
.save v(vdd) v(s1) v(s2) v(bfield) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)
.tran 2n 26u

.control
run
let iplate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
let hall = v(s2) - v(s1)
wrdata headroom.txt v(vdd) v(bfield) iplate hall
.endc
.end
