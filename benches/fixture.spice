* -----------------------------------------------------------------------------
* fixture.spice : common channel testbench around riesh and the plate
* -----------------------------------------------------------------------------
*
* The deck supplies vdd, vrefin, clkin and bfield (the field in tesla), and
* the parameters bias_code and ofs_code. ibias_scale moves IBIAS from its
* nominal 10 uA, ibias_shunt is the reference's output resistance, and
* ibias_start is the share of IBIAS present at time zero, which rises to the
* whole over 2 us. PD starts high when pd_start is 1 and low when it is 0, and
* changes once, at pd_edge. A deck that sets any of them does so after this file. Vpin
* carries the channel's own supply current, without the IBIAS reference.

.param ibias_scale = 1
.param ibias_shunt = 10meg
.param ibias_start = 1
.param pd_start    = 0
.param pd_edge     = 1

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
Rref vrefin vref 100
Ibias vdd ibias dc {10u * ibias_scale} pwl(0 {10u * ibias_scale * ibias_start} 2u {10u * ibias_scale})
Ribias vdd ibias {ibias_shunt}

* -----------------------------------------------------------------------------
* Code pins through 1 kohm
* -----------------------------------------------------------------------------
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
Vb0 bias0in 0 {vdd * bit(bias_code, 0)}
Vb1 bias1in 0 {vdd * bit(bias_code, 1)}
Vb2 bias2in 0 {vdd * bit(bias_code, 2)}
Vb3 bias3in 0 {vdd * bit(bias_code, 3)}
Vb4 bias4in 0 {vdd * bit(bias_code, 4)}
Rb0 bias0in bias0 1k
Rb1 bias1in bias1 1k
Rb2 bias2in bias2 1k
Rb3 bias3in bias3 1k
Rb4 bias4in bias4 1k
Vo0 ofs0in 0 {vdd * bit(ofs_code, 0)}
Vo1 ofs1in 0 {vdd * bit(ofs_code, 1)}
Vo2 ofs2in 0 {vdd * bit(ofs_code, 2)}
Vo3 ofs3in 0 {vdd * bit(ofs_code, 3)}
Vo4 ofs4in 0 {vdd * bit(ofs_code, 4)}
Vo5 ofs5in 0 {vdd * bit(ofs_code, 5)}
Ro0 ofs0in ofs0 1k
Ro1 ofs1in ofs1 1k
Ro2 ofs2in ofs2 1k
Ro3 ofs3in ofs3 1k
Ro4 ofs4in ofs4 1k
Ro5 ofs5in ofs5 1k

* -----------------------------------------------------------------------------
* Clock through 50 ohm, 5 ns edges from the deck, PD through 1 kohm
* -----------------------------------------------------------------------------
Rclk clkin clk 50
Vpd pdin 0 dc {vdd * pd_start} pwl(0 {vdd * pd_start} {pd_edge} {vdd * pd_start} {pd_edge + 5n} {vdd * (1 - pd_start)})
Rpd pdin pd 1k

* -----------------------------------------------------------------------------
* Channel, plate and load
* -----------------------------------------------------------------------------
Vpin vdd vdd_pin 0
Xdut vdd_pin 0 vref ibias clk pd bias0 bias1 bias2 bias3 bias4
+ ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 t1 t2 t3 t4 t5 b1 b2 b3 b4 b5 s1 s2 out riesh
Vt1 t1 pt1 0
Vt2 t2 pt2 0
Vt3 t3 pt3 0
Vt4 t4 pt4 0
Vt5 t5 pt5 0
Xplate pt1 pt2 pt3 pt4 pt5 b1 b2 b3 b4 b5 s1 s2 bfield 0 hall_plate
Cload out vref 10p
Rload out vref 50k
