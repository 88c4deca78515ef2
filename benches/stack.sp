stack bench
* -----------------------------------------------------------------------------
* stack.sp : stack device saturation margins at bias code 31
* -----------------------------------------------------------------------------
.include ../circuits/riesh.spice
.include $ROOT/benches/hall_plate.spice
.include $ROOT/benches/fixture.spice

.param bias_code = 31
.param ofs_code  = 32

Vdd     vdd    0 {vdd}
Vrefsrc vrefin 0 {vref}
Vclk    clkin  0 dc {vdd}
Vfield  bfield 0 dc 0

.control
* phase A with CLK high
set phase   = a
set pairs_p = ( xmpa1 xmpa2 xmpa4 xmpa5 )
set pairs_n = ( xmna1 xmna2 xmna4 xmna5 )

let smallest = 10
let held = 0
while held < 2

* phase B with CLK low
  if held = 1
    alter vclk dc = 0
    set phase   = b
    set pairs_p = ( xmpb1 xmpb2 xmpb4 xmpb5 )
    set pairs_n = ( xmnb1 xmnb2 xmnb4 xmnb5 )
  end
  op

* sources, on pair devices and centre cascode
  let margin = 10
  foreach device xmp1 xmp2 xmp3 xmp4 xmp5 $pairs_p xmpc3
    let vds   = @m.xdut.xstages.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let vdsat = @m.xdut.xstages.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let device_margin = abs(vds) - abs(vdsat)
    if device_margin < margin
      let margin = device_margin
      set worst = $device
    end
  end

* sinks, on pair devices and centre cascode
  foreach device xmn1 xmn2 xmn3 xmn4 xmn5 $pairs_n xmnc3
    let vds   = @m.xdut.xstages.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let vdsat = @m.xdut.xstages.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let device_margin = abs(vds) - abs(vdsat)
    if device_margin < margin
      let margin = device_margin
      set worst = $device
    end
  end

  let phase_mv = 1000 * margin
  echo "phase $phase, smallest margin on $worst"
  echo "margin_{$phase}_mv = $&phase_mv"
  if margin < smallest
    let smallest = margin
  end
  let held = held + 1
end

* one figure a sample, the smaller phase
let margin_mv = 1000 * smallest
echo "margin_mv = $&margin_mv"

.endc
.end
