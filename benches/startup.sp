startup bench
* -----------------------------------------------------------------------------
* startup.sp : supply and IBIAS ramp with the choppers running
* -----------------------------------------------------------------------------
* After the ramp the same deck finds the operating point in each held phase.
* Their average is where the running channel must end, so a channel that
* never starts, or latches at a rail, cannot pass on a quiet output.
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code   = 16
.param ofs_code    = 32
.param ibias_start = 0

Vdd     vdd    0 dc {vdd} pwl(0 0 2u {vdd})
Brefsrc vrefin 0 v = v(vdd) / 2
Vclk    clkin  0 dc 0 pulse(0 {vdd} 0 5n 5n 120n 250n)
Vfield  bfield 0 dc 0

.options method=gear
.save v(out) v(vdd) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)
.tran 2n 25u uic

.control
run
let iplate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
wrdata startup.txt v(out) iplate

* held phases B, then A
op
let out_b    = v(out)
let iplate_b = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
let supply   = v(vdd)
alter vclk dc = $&supply
op
let out_op    = (op1.out_b + v(out)) / 2
let iplate_op = (op1.iplate_b + i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)) / 2
echo "$&out_op $&iplate_op" > startup_op.txt
.endc
.end
