saturation bench
* -----------------------------------------------------------------------------
* saturation.sp : bias, buffer and driver saturation margins, held phases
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
* Every device that sets or carries a bias current in the held phase is
* listed: mirrors, cascodes, replicas, the level buffers, the driver's ramp
* sources that are on and the followers that carry their current. Switches,
* logic, enables, the ramp sources that are off and the delay sources, which
* carry current only through an edge, are left out.

* bias generator
set bias_n   = ( xbias.xminc xbias.xmin  xbias.xmnpc xbias.xmnp  xbias.xmps
+                xbias.xmnr  xbias.xmfr  xbias.xmfrs xbias.xmno  xbias.xmpos )
set bias_p   = ( xbias.xmpd  xbias.xmpdc xbias.xmo1  xbias.xmo1c xbias.xmo2
+                xbias.xmo2c xbias.xmo3  xbias.xmo3c xbias.xmo5  xbias.xmo5c
+                xbias.xmo6  xbias.xmo6c xbias.xmo7  xbias.xmo7c xbias.xmo8
+                xbias.xmo8c xbias.xmo9  xbias.xmo9c xbias.xmpr  xbias.xmns
+                xbias.xmcr  xbias.xmcrs xbias.xmpo  xbias.xmnos )

* level buffers
set buffer_n = ( xbias.xbp.xmb xbias.xbp.xmt xbias.xbp.xms xbias.xbp.xmi1 xbias.xbp.xmi2
+                xbias.xbn.xmb xbias.xbn.xmt xbias.xbn.xms xbias.xbn.xmi1 xbias.xbn.xmi2 )
set buffer_p = ( xbias.xbp.xmm1 xbias.xbp.xmm2 xbias.xbp.xmo
+                xbias.xbn.xmm1 xbias.xbn.xmm2 xbias.xbn.xmo )

* driver bias and off level replicas
set driver_n = ( xdrive.xmbn  xdrive.xmbnp xdrive.xmicp xdrive.xmrfn )
set driver_p = ( xdrive.xmbp  xdrive.xmrcp xdrive.xmifn )

* phase A lines: pa and na on, pb and nb off
set lines_n  = ( xdrive.xpa.xms xdrive.xpa.xmf xdrive.xnb.xms xdrive.xnb.xmf )
set lines_p  = ( xdrive.xpb.xmq xdrive.xpb.xmc xdrive.xna.xmq xdrive.xna.xmc )
set phase    = a

echo "phase device vds vdsat" > saturation.txt
let held = 0
while held < 2

* phase B lines: pb and nb on, pa and na off
  if held = 1
    alter vclk dc = 0
    set lines_n = ( xdrive.xpb.xms xdrive.xpb.xmf xdrive.xna.xms xdrive.xna.xmf )
    set lines_p = ( xdrive.xpa.xmq xdrive.xpa.xmc xdrive.xnb.xmq xdrive.xnb.xmc )
    set phase   = b
  end
  op

* ngspice's BSIM4 gives vds and vdsat with the device type applied, so both
* are positive for a saturated PMOS as for an NMOS, and a device conducting
* backwards reads a negative vds. A read that fails leaves the -10 V or 10 V
* that stands before it, and its line says unread.
  foreach device $bias_n $buffer_n $driver_n $lines_n
    let vds   = -10
    let vdsat = 10
    let vds   = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let vdsat = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    if vds < -9 or vdsat > 9
      echo "$phase $device unread" >> saturation.txt
    else
      echo "$phase $device $&vds $&vdsat" >> saturation.txt
    end
  end
  foreach device $bias_p $buffer_p $driver_p $lines_p
    let vds   = -10
    let vdsat = 10
    let vds   = @m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let vdsat = @m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    if vds < -9 or vdsat > 9
      echo "$phase $device unread" >> saturation.txt
    else
      echo "$phase $device $&vds $&vdsat" >> saturation.txt
    end
  end
  let held = held + 1
end
.endc
.end
