ac bench
* -----------------------------------------------------------------------------
* ac.sp : field to output response with the choppers held in each phase
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 16
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 dc {vdd}
Vfield  bfield 0 dc 0 ac 1

.save v(out)

.control
ac dec 40 1k 20meg
let re = real(v(out))
let im = imag(v(out))
wrdata ac_a.txt re im
alter vclk dc = 0
ac dec 40 1k 20meg
let re = real(v(out))
let im = imag(v(out))
wrdata ac_b.txt re im
.endc
.end
