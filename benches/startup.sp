startup bench
* -----------------------------------------------------------------------------
* startup.sp : supply ramp and PD release with the choppers running
* -----------------------------------------------------------------------------
* After the ramp the same deck finds the operating point in each held phase.
* Their average is where the running channel must end, so a channel that
* never starts, or latches at a rail, cannot pass on a quiet output. The two
* wake-up runs start from the operating point in power-down, with CLK held
* low and then held high, and release PD as the clock starts. Every record
* runs past 20 us from its ramp or release, so a run that never settles reads
* above the limit.
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code   = 16
.param ofs_code    = 32
.param wake        = 0
.param clk_held    = 0
.param release     = 0.5u
.param ibias_start = {wake}
.param pd_start    = {wake}
.param pd_edge     = {wake ? release : 1}

Vdd     vdd    0 dc {vdd} pwl(0 {vdd * wake} 2u {vdd})
Brefsrc vrefin 0 v = v(vdd) / 2
Vclk    clkin  0 dc {vdd * clk_held} pulse({vdd * clk_held} {vdd * (1 - clk_held)} {wake * release} 5n 5n 120n 250n)
Vfield  bfield 0 dc 0

.options method=gear
.save v(out) v(vdd) v(pd) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)
.tran 2n 21.5u uic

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

* PD release, CLK held low
alterparam wake = 1
alterparam clk_held = 0
reset
tran 2n 21.5u
let iplate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
wrdata wake_low.txt v(out) iplate v(pd)

* PD release, CLK held high
alterparam clk_held = 1
reset
tran 2n 21.5u
let iplate = i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5)
wrdata wake_high.txt v(out) iplate v(pd)
.endc
.end
