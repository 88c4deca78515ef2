.. ----------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==================
RIESH design notes
==================

1. Channel and plate
====================

1.1 Plate test read a third of the Hall voltage
   The first plate check shorted all top and all bottom contacts together and
   read 36.8 V/AT instead of 117 V/AT. The shorted contacts gave the Hall
   EMF a return path through the strips, the short-circuit effect that the
   distributed current sources exist to avoid. The check now feeds each
   strip from its own source and sink and holds S1, as the channel does.

1.2 Plate resistor syntax
   ngspice refused ``R a b 83.3 rnwell`` inside a subcircuit. The model form
   that it takes is ``R a b rnwell r=83.3``.

1.3 Offset DAC off zero by a full bank at code 32
   The PMOS bit units (W 0.5, L 3.5) carried twice the intended current
   against their W 20, L 1 diode, because threshold and narrow-width effects
   differ with the geometry. The PMOS diode is now 31 of the same units,
   fed by a copy of the fixed NMOS sink, so sourced and sunk currents cancel
   at code 32 by construction (45 nA residual at tt, 0.6 of a step).

1.4 Plate bias loop short of margin
   With a 7.2 pF Miller capacitor the loop had 43 deg at tt and 21 deg at
   the fast corner. The capacitor is now 90 x 90 um (16 pF) with a 1 kohm
   nulling resistor, which gives about 80 deg at tt.

1.5 Start-up limit cycle with the first level buffers
   A start-up run with the first-cut single-stage level buffers swung the
   output rail to rail with a 7 us period. It did not recur after the
   buffers became two-stage amplifiers with 22 ohm of output impedance; the
   limit cycle itself was not isolated further.

1.6 Trim assumed the nominal offset step
   The first trim predicted the zero-field output at the new offset code
   from the nominal 3.1 mV step. At the slow corner the offset DAC's unit
   was 30% high (its input diode had L 1 against L 3.5 units), so gain
   readings were off by up to 13% and residual offsets reached 1.5 mT. The
   gain is now read against a zero-field reading at the same codes, the
   step is measured from the first correction, a final verification moves
   one code where that is better, and every NMOS of the offset DAC has the
   same L. All 24 trimmed samples then land within 9.87 to 10.11 mV/mT.

1.7 Sensitivity lost while chopping
   Chopped, the Hall gain at S2 is 1.6% (fast) to 4.8% (slow) below its
   held-phase value, and it falls further as the supply drops. Shortening
   the driver's turn-off delay (its RC from l 46 to l 35) recovers about a
   quarter of it at slow, as far as the 0.1 V crossing at the fast corner
   allows. The loss grows with the overlap in which both pair devices
   conduct, which points at the two pair drains sharing a source during the
   overlap; it is not yet removed, and the headroom row still misses. A
   three times shorter delay (l 12) recovered 115.3 of the 116.1 V/AT held
   value at slow, but its lines crossed 146 mV from the on level, so it was
   not kept.

1.8 Pair devices were the tightest stack element
   At slow and code 31 the PMOS pair had 73 mV above its saturation voltage
   while the sink had 186 mV. The replica margin resistors went from 0.175
   to 0.135 V (PMOS) and 0.125 to 0.09 V (NMOS), which leaves 107 to 155 mV
   on every stack device at slow and slow_cold, and 72 mV on the source at
   fast.

1.9 Plate current dip and S1 excursion through the edges
   The plate current falls 7.3 to 9.5% for about 2 ns on each turn-on edge,
   and S1 moves up to 12 mV at slow_cold, against 5% and 10 mV. The four
   pair devices that turn on draw their channel charge from the stage
   sources during the edge, and the PMOS and NMOS charges do not cancel on
   the plate common mode. No fix has been tried yet; both rows are open.

1.10 Duty cycle against the trimmed offset
   With mismatch, moving CLK from 50 to 51% after trim moved the offset by
   up to 0.28 mT, more than the 0.25 mT left at 27 C. The CLK port now asks
   for a duty that moves at most 0.25% after trim, and the trim bench checks
   it (at most 0.215 mT over the samples).

1.11 Plate current set by headroom
   At 2.0 mA the Hall gain at S2 fell 1% below its 3.3 V value 56 mV above
   the 3.0 V corner at slow, and 2 mV with IBIAS held stiff. The plate
   current moved to 1.7 mA (the bias DAC's input diode grew from 20 to 23.5
   units), and the preamplifier gain rose from 44 to 51 through R1 alone (one
   unit beside six in series), so R2 and the offset DAC's step stay. The
   headroom bench at slow now reads 93 mV on the schematic with 5 ns CLK
   edges and IBIAS held stiff.

1.12 Untrimmed offset over its budget
   With the gain at 51 the untrimmed offset at tt was 1.91 mT sigma over 30
   samples (3 sigma -6.6 mT against 5.6 mT). The offset bench split it into
   the OTA (1.84 mT), the preamplifier with the offset DAC at code 32
   (1.0 mT), the filter's follower (0.77 mT) and the array (0.19 mT). The
   OTA's folded-cascode loads went to four times their area at the same W/L
   (L 20 um), and the filter amplifier's folding sources and mirror to
   sixteen times theirs. With the resized DACs of 2.9 and 2.10 in place the
   bench reads 1.70 mT sigma at slow (OTA 1.04, preamplifier 1.19, filter
   0.26, array 0.15 mT), and 3 sigma lies within 5.4 mT.
   Four other levers were tried and not kept. Returning R1 to S1 puts the
   OTA's error at OUT at unity gain (0.78 mT sigma), but the current of the
   Hall voltage over R1 then flows through the sense contact's 2.6 kohm, and
   the sensitivity fell from 10.1 to 2.5 mV/mT. An OTA input pair of
   6300 um2 in place of 4200 um2 moved the OTA's share only from 1.33 to
   1.17 mT, while the larger gate capacitance at S1 took the bias loop's
   phase margin at tt from 64 to 50 deg. A preamplifier input pair of
   8400 um2 took its share from 1.15 to 0.87 mT, but its capacitance at S2
   took the headroom bench's Hall-gain margin at slow from +12 to -200 mV.
   A filter amplifier input pair of four times the area loads the
   Sallen-Key's own node and took the channel's bandwidth at slow to
   194 kHz.

1.13 Noise contributors
   The unchopped .noise at tt reads 157 nT/rtHz at 1.7 mA. Its largest
   contributors at S2 are the outer NMOS sinks (12.6 nV/rtHz each, mostly
   flicker noise), the plate (11.5 nV/rtHz) and the outer NMOS degeneration
   resistors (10.5 nV/rtHz each). Sinks of four times the area (W 800, L 4)
   lowered the total to 150 nT/rtHz, but the larger gate capacitance on ng
   took the bias loop's phase margin at fast to 45 deg, so the sinks were
   left as drawn. The row stays a stretch row.

1.14 Replica mismatch against the stack margins
   The replicas that set vpcas and vncas (W 1.6, L 0.5 and W 0.6, L 0.5)
   had 13 to 15 mV of threshold sigma, common to all five stacks. They are
   now W 6.4, L 2 and W 2.64, L 2.2 (3.4 and 3.5 mV). The longer replicas
   need about 0.15 V more gate voltage and follow the L 0.5 pair devices less
   closely over the corners, so Rpm and Rnm were shortened to l 1.8 and l 3.5
   to balance the source and pair margins between slow and slow_cold. The
   stack bench (schematic, code 31, no samples) reads 207, 174, 171 and
   199 mV at tt, slow, slow_cold and fast, against 163, 187, 175 and 129 mV
   before. With 30 samples the smallest margin at 3 sigma is 142 mV (slow).
   The change costs about 10 mV of the headroom bench's Hall-gain margin at
   slow.

1.15 Driver edges on the chain's own levels
   Once the chopdrv bench took its levels from biasgen and its load from
   stages with the plate, the edges at tt spread from 4.4 to 16.4 ns. Each
   turn-off edge drew about 0.4 pC from vpoff, a diode of about 7 kohm with
   5 pF, and each turn-on edge put about 0.45 pC on vpcas, whose buffer
   takes some 50 ns to restore it. The lines then settled with the levels.
   The off-level capacitors went to 10 pF. The NMOS on switch of the NMOS
   lines has no overdrive near vncas at 3.0 V and -40 C, so its PMOS partner
   was widened to 60 um, which took the slow_cold NMOS turn-on edge from 7.1
   to 4.7 ns. The edge rows still miss (4.5 to 7.4 ns over tt, slow,
   slow_cold and fast, worst at tt) and the crossings reach 117 mV (PMOS)
   and 106 mV (NMOS) at fast. Two further changes were tried and not kept.
   Tying each off level to its on level with another 10 pF brought the
   edges to 3.6 to 6.1 ns, the dip to 9.2 to 10.9% and S1 to 7.3 mV at
   most, but took the Hall-gain margin of the headroom bench at slow (IBIAS
   held stiff) from 61 to 45 mV. Wider off switches (PMOS 120 um, NMOS
   60 um) raised the crossings to 109 mV at tt and 122 mV at fast. With
   1.14, 1.15 and 2.12 the chop bench's plate current dip is 9.4 to 11.7%,
   up from 7.7 to 9.8%, and S1 moves 5.8 to 9.8 mV.

1.16 Edge attempts against headroom
   Stiffer levels were tried once more on the chain: 20 pF on vpoff and
   vnoff, 30 pF of decoupling in each level buffer (its nulling resistor
   tripled to keep 55 to 69 deg), shorter line segments and a 60 um PMOS on
   switch in the NMOS lines. The driver rows then met at tt and fast (edges
   3.5 to 4.9 ns, crossings within 81 mV), missed by 0.1 ns at slow and
   reached 6.2 ns at slow_cold, where the PMOS off switch passes vpoff at
   1.6 V with little overdrive. The chop bench read a plate current dip of
   6.7% at slow_cold and 9.5 to 9.7% at tt and fast with that set. The
   30 pF in the level buffers alone took the headroom bench's Hall-gain
   margin at slow from 89 to 12 mV, so none of it was kept. A wider PMOS off
   switch (90 and 140 um) slowed the tt edges to 5.9 and 6.1 ns.

1.17 Line turning on still short of its level at turn-off
   A copy of the chop deck at fast that saved the lines showed the line
   that turns on still 70 to 120 mV above vpcas when its partner turned
   off, part of it the line's own settling and part the 48 mV that the
   edge's charge puts on vpcas. The common source node of
   each stage then rose with the on gate while the current moved over, which
   gave the larger part of the plate current dip, the crossings of 134 and
   124 mV, and most of the S1 excursion. The on legs of the lines now have
   less resistance than the off legs (PMOS segments w 1.38 from 0.69, NMOS
   w 0.5 from 0.35), and the turn-off delay resistor went from l 35 to
   l 30. The quicker on edges lengthen the overlap in which both pair
   devices conduct, which costs chopped gain at low supply (1.7). With the
   on legs alone the headroom bench read 53.5 mV at slow, against 82 mV in
   the last recorded run, and the shorter delay brings it back to 71.2 mV. NMOS segments
   of w 0.7 put the NMOS turn-on edge at 2.5 ns at fast. The figures below
   come from one ``signoff sim`` per bench and corner without samples, on
   the extracted array with every other block on its schematic.

   ============================  =====  =====  =========  =====
   Figure                        tt     slow   slow_cold  fast
   ============================  =====  =====  =========  =====
   chop.dip_pct (%)              10.6   9.45   8.99       11.5
   chop.s1_mv                    7.34   6.34   5.25       7.67
   chopdrv.edge_min_ns           3.68   4.17   4.00       3.19
   chopdrv.edge_max_ns           6.39   7.00   8.29       6.14
   chopdrv.cross_p_mv            72.1   63.3   47.8       81.8
   chopdrv.cross_n_mv            72.7   57.2   45.4       89.1
   chopdrv.skew_ns               0.35   0.35   0.53       0.38
   headroom.margin_mv                   71.2   56.7
   ============================  =====  =====  =========  =====

   Before the change the make test run read a dip of 10.7, 8.7, 8.1 and
   12.0% and S1 excursions of 10.95, 9.6, 6.5 and 10.96 mV over the same
   corners, and driver edges up to 9.98 ns (slow) and crossings of 134 and
   124 mV (fast), and single runs at fast and slow here read the same. The change was kept. The S1 and crossing rows now meet,
   the worst dip fell only from 12.0 to 11.5%, because the turn-on part of
   the dip grew as the turn-off part shrank, and the dip rose at slow and
   slow_cold. The slowest edge is now the PMOS turn-off at slow_cold, where
   vpoff falls 37 mV under the edge's charge and the off switch has little
   overdrive. The function row at tt (10.23 mV/mT), the level shift at slow
   (0.183 mV) and the level buffer's phase margin at fast (63.2 deg) moved
   by less than 1%.

1.18 Larger stage sources and sinks against the duty
   A CLK duty of 50% + d moves the average of the chopped array offset Vos
   at S2 by 2 d Vos, 0.165 mT at OUT for the 6.47 mV of array_offset at d =
   0.25%, and the trim's own residual adds up to half an offset step.
   Perturbing the schematic array on the array bench (tt, no mismatch) gave
   4.7 mV of Vos for 1% on an outer degeneration resistor and 2.2 mV for
   1 mV on an outer source or sink gate (half as much for stages 2 and 4),
   so with the kit's mismatch the gates carry about 70% of the variance. As
   an attempt on the offset_duty row the sources and sinks doubled in width
   at the same L (W 2000 with 100 fingers, W 800 with 40, the bias DAC's
   replica doubled with them), which drew the array to 143 by 466 um from
   143 by 311 um. The array's configuration (30 samples, extracted) read
   array_offset 4.55 mV at 3 sigma against 6.47 mV, and DRC, LVS and
   extraction passed. The finger merge first stopped at a dummy's ps of
   1.78552k, because it read no scale suffix, and now reads one. The bias
   loop kept 55.4 deg at fast (extracted) against 57.97 deg, the headroom
   bench at slow_cold read 68.0 mV against 57.2 mV, and the trim bench at
   tt (6 samples, extracted, gear readings at 1 ns) read offset_duty within
   -0.148 to 0.067 mT. The row meets with the gear readings of 3.12 on the
   present array, and the ripple, stack and offset spread rows were not
   rerun on the larger one, so the change was not kept.


1.19 Fastest edge at the hot crossing
   After the driver's attempt 3 (1.17) the corner crossings (make crossings
   on commit 745184c, schematic, no mismatch) read the fastest chopper edge
   at 2.98 ns at fast_hot (ff, 3.6 V, 125 C) against the 3 ns of
   chopper_edge_fast, where the earlier driver gave 4.15 ns. The 0.5 um NMOS
   on-leg segments make the NMOS turn-on edge the fastest, and the hot
   crossing speeds it past the fast sign-off corner's 3.19 ns. The crossing
   p and n rows now meet at every crossing (53 to 84 mV), and the slowest
   edge misses there (5.11 to 5.72 ns) as at the sign-off corners. The case
   is listed in the pending list with its figure and is not yet mended.

1.20 Charge budget of a chopper edge
   The figures below come from copies of the driver bench at tt on the
   extracted array, with the bias chain, the bias DAC, the OTA and the plate
   but no preamplifier, each line driven through 100 ohm by an ideal ramp
   and its charge integrated. A PMOS line carries 0.64 pF of the array and
   swings 0.69 V (0.44 pC an edge); an NMOS line carries 0.36 pF and swings
   0.74 V (0.27 pC), both within 3% at every corner. The RC driver put the
   charge of each line turning on into the shared on level and took that of
   each line turning off from the off level. With 10 pF on vpcas that
   predicts 44 mV a kick, and the chop bench saw 58 mV on vpcas and vpoff
   and 32 mV on vncas. Of a PMOS line's charge, about 0.1 pF a pair device
   reaches the stage side as displacement current: an ideal 0.137 V/ns ramp
   lowered the plate current by 55 uA, 0.4 pF for the four devices of a
   line. The fall through a turn-on is therefore about 4 x 0.1 pF x slope
   over 1.73 mA. The RC lines passed their conducting region at about
   0.3 V/ns, which predicts 7%, and copies with every level ideal read 7.5%
   at tt. While both pair devices of a stage conduct, its source node sits
   50 to 70 mV lower and comes back at the turn-off, about 3 ns after the
   turn-on in the RC driver. A linear turn-on of 5 ns (4 ns from 10 to 90%)
   predicts 3.2%. Copies with ideal ramps of 5 ns and ideal levels read
   3.25% at tt and 2.8 to 3.7% over tt, slow, slow_cold, fast and fast_hot,
   whatever the turn-off's slope, as long as the turn-off starts after the
   turn-on has ended; starting 1 ns earlier read 10%. Ramps of 4 and 6 ns
   read 3.4 to 4.6% and 2.3 to 3.2%.

1.21 Three attempts on the plate current dip
   Each attempt was first run on copies with every level ideal, at tt.
   Attempt 1, charge compensation on the source nodes, missed there and was
   not kept. Capacitors from the complementary NMOS line to each chopped
   PMOS source node (50 to 200 fF) cancelled most of the turn-on fall, but
   the turn-off then fell on its own, because the source node's return from
   the overlap was no longer masked; the best read 5.0% at tt with a longer
   overlap, against 7.5%. The same capacitors on the NMOS source nodes too
   read 7.7 to 9.2%. Dummy devices on the source nodes, driven by four more
   lines in antiphase, read 9.5 to 12.9%, and a damped source node (3, 10
   and 30 pF on each chopped source node) read 17.6, 12.6 and 7.3%.
   Attempt 2, the chopped pairs 1 and 5 and 2 and 4 on separate lines one
   or two delays apart, read 6.4 to 6.5% at tt and was not kept, because
   stages 1 and 5 alone fall 5.3%. Attempt 3 is kept: every line ramps from
   a switched current source and is caught by a source follower at its
   level, so the charge goes to the rails, and a turn-off ramp starts only
   once the turn-on has ended. Its first form clamped each line only within
   a window and then tied it to a filtered level with a hold switch; it read
   dips of 3.7 to 4.4% and edges of 3.15 to 4.95 ns, but a trim reading cost
   2.2 times as much to simulate, and a whole CI run timed out in the trim.
   The form kept holds each line with its follower for the whole phase,
   with the ramp current flowing through it (about 0.6 mA in all): 210 and
   212 uA on a PMOS line, 93 and 100 uA on an NMOS line. Its followers' gates
   sit on their own nodes: vfp and vcn from the level buffers, whose loops
   close through replicas on vpcas and vncas, and the off followers' gates
   from diode replicas decoupled to vpoff and vnoff. The make test run's dip,
   edge, crossing and skew rows are in the README; the driver bench at the
   four corner crossings (crossings configuration, schematic) read edges of
   3.67 to 4.27 ns at fast_hot, where the earlier driver gave 2.98 ns.

1.22 Followers and replicas
   A follower's level is its replica's, so each follower runs at its
   replica's current density: the PMOS lines' floor followers at five times
   the replica's 40 uA in five times its width, the NMOS lines' ceilings at
   the ratio of the ramp current to the replica's. With replicas at another
   current density the first clamps left the on levels 6 to 74 mV off at
   fast, which moves the stack margins. In the driver bench the PMOS lines
   now stop within 2 mV of vpcas and the NMOS lines within 10 mV of vncas,
   at slow and at fast (schematic). Each line's held level now carries its
   own follower's mismatch: the stack_margin row at slow read 136.4 mV (mean
   169.9 mV less 3 sigma of 33.5 mV, make test run of commit 86c45ca)
   against 142.5 mV (171.8 less 29.3 mV) for the landed driver, whose lines
   sat on vpcas and vncas through their switches, rerun at slow with 30
   samples; the samples of the two runs are not the same draws, so part of
   the 6 mV is the draw. The current sources switch on fast and off over about 2 ns, so a
   follower that carried the current hands the line over gradually and the
   line neither jumps at the start of a ramp nor leaves its pair device's
   source node fast. The turn-off delay was 2.5 ns longer after the CLK rise
   than after its fall until the sense inverter's PMOS went from 2 to 4 um.

1.23 Level kicks
   With the RC driver a level moved by the whole line charge (58 mV on
   vpcas). With the followers a level moves only by what a follower's gate
   couples from its line. At L 1 the NMOS lines' ceiling followers (96 um)
   kicked vcn by 10.19 mV at slow, over the level_kick row's 10 mV; at
   L 0.5 and half the width, with the replica scaled the same way, vcn moves
   2.9 mV, and at slow the levels bench reads 1.8 (vpcas), 3.2 (vncas),
   4.4 (vfp) and 2.9 mV (vcn), and 3.3 and 3.1 mV on vpoff and vnoff (single
   run, code 31, array extracted). The off levels only set how far the off
   pair devices sit below threshold, so their row (off_level_kick) allows
   20 mV where the on levels' row (level_kick) allows 10 mV. As no line
   charge reaches them, vpoff and vnoff keep their diodes and 10 pF, and the
   buffers of about 300 ohm that the plan named for levels carrying that
   charge were not built. The hold-switch
   form had kicked vpoff by 13.3 mV at fast, as the disabled ceiling
   follower's drain recharged from the line.

1.24 Supply steps and the headroom bench
   The headroom bench reads the Hall gain 0.5 us after each 50 mV supply
   step, and the level before the first step serves as the reference. With
   the first ramp driver the first steps read 0.72% of gain lost at slow,
   against 0.01% with the RC driver, and the headroom row read -107.6 mV at
   slow. The gain from 3.25 V down fell no faster than before (0.58%
   against 0.71% to 3.0 V), so the loss was the transient of the chopped
   offset after a step. Its causes were spread: the driver's references were
   decoupled to VSS while vpcas and vpoff follow VDD, and vpcas rang after
   each step. Every replica gate is now decoupled to its own level, and the
   level buffer's capacitor to the rail that its level follows (a port of
   its own), which left 0.23% and a headroom row of 58.3 mV at slow in
   single runs of the hold-switch form with the array extracted. The form
   kept read 181 mV at slow, its tightest corner, in the make test run of
   commit 86c45ca.

1.25 Edge spread set by the NMOS swing
   A ramp's 10 to 90% time is 0.8 of the swing over the slope. The slope
   follows IBIAS and the line capacitance, but the NMOS swing grows with
   temperature from 0.63 V (slow_cold) to 0.9 V (slow), and the follower's
   knee adds to it at 125 C. The chopper edge rows allow 3 to 5 ns, a ratio
   of 1.67. Cutting an NMOS line's ramp currents by 8% lengthened its edges
   by only 3% at fast and at slow, as the follower's catch sets the edge's
   end, so the NMOS ramps went from 117 and 125 uA to 93 and 100 uA and the
   PMOS source from 221 to 212 uA, which left the driver bench's edges at
   3.08 to 3.28 ns at fast and 4.19 to 4.75 ns at slow (single runs,
   schematic). At the crossing fast_high_rc (ff, 3.6 V, -40 C, high R and
   C) the fastest edge reads 2.86 ns, below the row's 3 ns, which the
   crossings table lists. Deriving the ramp current from the swing over a
   poly resistor does not help, because the slow corner pairs the largest
   swing with the highest resistance.
1.26 Chopped offset beyond the trim's reach in one draw
   The make test run with the ramp driver missed offset_27c (0.463 mT),
   offset_temperature (2.55 mT at fast, -1.99 mT at slow) and offset_duty
   (0.526 mT), all in sample 4. The ramp driver's devices come before the
   array, the amplifiers and the DACs in the netlist, so every sample drew
   new mismatch for them. Sample 4's chopped offset at default codes reads
   9.2 to 10.9 mT over the corners, where the offset bench, which averages
   the two held phases, reads 2.2 mT for the same draw; at fast the trim
   clamps at code 0 about 5 mV short. At tt the held phases put the
   preamplifier output 106 mV above and 71 mV below VREF, but chopped it
   sits 94 mV above in both phases: S2 stays 1.9 mV above VREF while S1,
   which the OTA holds only on average, moves 2.3 mV between the phases.
   Widening one line's follower, source or sink by 20% at tt without
   mismatch moved the chopped offset by less than 0.03 mT, so the lines'
   own levels and ramps are not its cause. Copies that put the channel's
   blocks ahead of the bias chain and the driver, so that both drivers see
   the same draw of the channel, read the ramp driver's chopped offset
   against the landed RC driver's at +1.41, +0.15, -0.12 and +1.45 mT at tt
   (seeds 2, 3, 4 and 6; the landed driver read 2.1, -0.6, 0.3 and 3.6 mT)
   and +0.13 and +0.38 mT at slow (seeds 2 and 6). So the chopped offset's
   spread is mostly the channel's own, which the offset_spread row (held
   phases) does not see, and the driver adds up to about 1.5 mT. The three
   rows are pending for sample 4 and not yet mended; the trim range against
   the chopped offset's spread is a finding of its own (design review R25).

1.27 Off PMOS replica out of saturation at slow_cold
   The saturation bench reads the drain-source voltage less the saturation
   voltage of every bias generator, level buffer and driver device that
   carries bias current in each held phase, at code 31. At slow_cold it put
   vcp, the gate of the PMOS lines' ceiling followers, at 0.121 V, so that
   the replica's sink XMicp sat 13.3 mV out of saturation (vdsat 0.134 V).
   The replica carried 6.7 uA in place of about 8.9 uA, and the off PMOS
   line sat 45 mV above vpoff. The replica and the ceilings had their wells
   at VDD, 1.41 V above their sources, and at -40 C the body effect held
   the replica's gate 1.47 V below vpoff. The replica now sits in a well on
   vpoff and each PMOS ceiling in a well on its line, as the NMOS ceilings
   already did, which lifts vcp to 0.39 V at slow_cold and leaves the sink
   260 mV in saturation. The ceilings' gates then also see their lines
   through the wells. In a copy of the levels bench that watched vcp as
   well, vcp's kick at fast rose from 12.6 to 25.4 mV with the wells, so
   its capacitor to vpoff went from 1.8 to 5 pF, which brought the kick to
   14.9 mV at fast and 12.8 mV at slow_cold (12.1 mV before).

   The saturation figures before and after the change are listed below.
   They come from one ``signoff sim`` per corner without samples, on the
   extracted array with every other block on its schematic, the first on
   commit b5e895c and the second on commit bc76b9c. Before the change
   XMicp was the only device under 20 mV at any corner. After it the
   smallest margins are the output mirror's XMpd at tt and slow, the vpcas
   buffer's tail at slow_cold (2.12) and that buffer's output device at
   fast.

   ===============================  =====  =====  =========  =====
   Figure                           tt     slow   slow_cold  fast
   ===============================  =====  =====  =========  =====
   saturation.margin_mv before      92.0   112.4  -13.3      53.2
   saturation.margin_mv after       92.0   112.4  58.2       53.2
   XMicp margin after (mV)          865    686    260        1119
   off PMOS line over vpoff before  24.7   31.8   44.7       16.0
   off PMOS line over vpoff after   23.4   32.1   36.3       13.5
   ===============================  =====  =====  =========  =====

   The off PMOS line's level comes from the same runs' operating points in
   phase A. vpoff fell 18 mV at slow_cold, as the replica now draws its
   whole current through vpoff's diode, and 1 to 2 mV at the other
   corners. The driver and levels benches before and after the change, in
   single runs of the same kind, are listed below; the levels figures are
   the vpoff and vnoff kicks that make off_kick_mv.

   ===================  =========  =========  ======  ======  ======  ======
   Figure               slow_cold  slow_cold  fast    fast    slow    slow
                        before     after      before  after   before  after
   ===================  =========  =========  ======  ======  ======  ======
   edge_min_ns          3.128      3.127      3.079   3.078   4.189   4.394
   edge_max_ns          3.457      3.526      3.280   3.387   4.753   4.894
   cross_p_mv           16.63      16.25      19.03   19.17   33.56   35.22
   cross_n_mv           7.44       7.02       8.64    8.61    6.26    6.49
   vpoff kick (mV)      2.20       4.49       2.53    5.27
   vnoff kick (mV)      2.50       2.50       3.15    3.15
   ===================  =========  =========  ======  ======  ======  ======

   The slowest edge at slow rose from 4.75 to 4.89 ns, against the
   chopper_edge_slow row's 5 ns. The wells alone, with the 1.8 pF
   capacitor, gave 4.88 ns, so the rise comes with the wells. Mismatch
   samples were not run.


1.28 Rectified pair mismatch against the edge rate
   In an edge both devices of a pair conduct, and a threshold difference dV
   between them moves a charge dV times the integral over the edge of
   g = ga gb / (ga + gb) into the stronger device's strip. The integral of g
   over the gate difference through a whole handover is the stage current,
   so the integral in time is the stage current over the rate at which the
   gate difference sweeps the handover, whatever the pair's size or level of
   inversion. Copies of the chop bench at tt (array extracted, no mismatch)
   with 5 mV on the gate of stage 1's PMOS pair device a moved 22 fC an edge
   into strip 1, 3.5 mT at the preamplifier output, which is a sweep of
   0.078 V/ns: a third of it came in the last 150 mV of the turning-on line,
   where its follower catches it and the source node's rise holds it back, a
   quarter in the 1 ns while both gates sat at vpcas, and a third in the
   first 150 mV of the turning-off line, whose source switches off over
   2 ns. The source node also settles to a level set by the conducting
   device, so its capacitance of about 1 pF carries dV to the other strip
   once a period whatever the edge rate. The rectified offset's target of
   1.0 mT sigma at every corner needs a sweep of about 0.27 V/ns, both gates
   at full slope through the handover. The sweep cannot rise alone, because
   the source node falls 40 to 60 mV while both devices conduct and its
   return through the turn-off draws its charge from the stage current, so a
   faster turn-off deepens the plate current dip.

   Three attempts were made on copies of the chop bench, each with 5 mV on
   stage 1's PMOS pair device a and then on its NMOS pair device a, and are
   listed below with the chopped offset shift for each and the dip without
   a source (schematic blocks with the array extracted, no mismatch). The
   landed driver's figures head the table of attempt 1.

   Attempt 1, the overlap. The turn-off delay's capacitor went from 3 um
   square to 1.8 and 1.5 um square, and the turn-off was started once the
   turning-on line came within a set voltage of vpcas. The arrival trigger
   was first modelled in copies by an ideal comparator and delay, then built
   as a probe on each PMOS line and then as a small copy of a PMOS line at
   about twice its slope whose follower current was mirrored against a
   reference. The built forms detected the arrival 2 to 2.5 ns late, so the
   turn-off still started with the line 60 to 125 mV above vpcas, and they
   read 4.0 to 5.8 mT at tt. They also carried the ramp references of note
   1.29, which alone read a 5.66% dip, so their dips of 5.6 to 6.0% are not
   the probes' own. They were not kept. The 1.8 um capacitor passed the
   offset rows in a whole sign-off run (signoff run of commit 65b428e, fast
   sample 4 at 1.40 mT after trim) but took chopper_edge_slow to 5.27 ns and chopper_crossing_p to
   101.7 mV at slow, where the line turning off early kicks its partner
   through the source node before the partner has settled. With the PMOS
   lines' floor followers twice as wide (and their replica), a PMOS ramp
   sink 7% larger and 1.9 um, those rows met at slow (4.95 ns, 75 mV, and
   2.25 and 1.99 mT at slow, 2.80 and 3.04 mT at fast in the copies), but
   the whole run (commit 63d617b) read offset_temperature at 1.516 mT at
   fast sample 4. The
   table holds the same form at 2.0 um with a 5% larger sink.
   The current-starved delay follows VDD through its sense threshold, so it
   is longest at 3.6 V, where the ramps are fastest, and the rectified
   offset moved with the supply (sample 4 read -1.37 mT at slow and
   +1.52 mT at fast after the trim at 3.3 V). A 230 kohm poly resistor
   beside each 10 uA source, with 22 fF, made the delay shorter at 3.6 V and
   longer at high R and C, where the ramps are slowest. It met every driver
   row and every offset row after trim in its whole run (commit f8fdc78),
   but its two resistors come before the amplifiers in the netlist, so
   every later device drew new mismatch, and on that draw offset_spread,
   which reads the held phases only and none of the driver, read 6.01 mT at
   slow against 5.6 mT (OTA and preamplifier shares 1.31 mT sigma each). That
   row was met at 5.57 mT on the landed draw, so its margin is within the
   spread between draws, and the resistor form was not landed. The driver
   stays as landed, with the R28 and R26 repairs.
   Figures in the table are the chopped offset shifts for 5 mV on device a
   of stage 1's PMOS and NMOS pairs and the dip without a source.

   ==================================  ==========  ==========  ==========  ==========
   Form (mT, mT, dip %)                tt          slow        slow_cold   fast
   ==================================  ==========  ==========  ==========  ==========
   landed driver, 3 um                 3.51 3.81   3.26 3.17   3.86 4.39   3.99 4.56
                                       4.59        4.18        4.41        4.73
   delay capacitor 1.5 um              1.96 2.16   1.87 1.84   2.01 2.30   2.36 2.74
                                       4.58        4.96        4.39        4.72
   delay capacitor 1.8 um              2.22 2.29   2.12 1.90   2.39 2.48   2.64 2.90
                                       4.57        4.17        4.37        4.71
   2.0 um, wider PMOS floors           2.44 2.49   2.32 2.06   2.64 2.73   2.86 3.13
                                       4.25        3.91        4.04        4.32
   source and resistor, 22 fF         2.16 2.15   2.41 2.09   2.67 2.72   2.10 2.21
                                       4.33        4.01        4.13        4.41
   ideal trigger 300 mV, 0.8 ns        1.86 2.05   2.28 2.23   1.77 2.02   1.72 1.99
                                       4.69        4.24        4.48        4.85
   ==================================  ==========  ==========  ==========  ==========

   Attempt 2, stronger followers and larger pairs, at tt. On followers four
   times as wide, with their replicas, sharpened the catch and cut the dip
   to 3.47%, but read 3.44 and 3.51 mT, and with the ideal trigger 2.0 and
   2.0 mT, no better than without them, while the level_kick row read
   15.5 mV at fast and 13.0 mV at slow against 10 mV (levels bench on the
   circuit). Pair devices twice as wide with twice the ramp currents, whose
   threshold sigma is 1/sqrt(2) as large, read 1.94 and 2.75 mT with the
   ideal trigger and a dip of 6.58%. Ramps 1.5 times as fast over a swing
   1.5 times as large, at the same edge time, read 2.81 and 3.52 mT and a
   dip of 5.61%. None was kept.

   Attempt 3, a fast crossing, at tt with the ideal trigger. Turn-off
   sources that switch off fast in place of over 2 ns read 2.29 and 2.43 mT
   at a 6.82% dip (trigger at 100 mV) and 1.80 and 1.88 mT at 7.22%
   (200 mV). Capacitors of 30 and 50 fF from the trigger to the lines,
   which kick both gates through the handover, read 1.82 to 1.89 mT at a
   dip of 10.1%. A follower that pulls the turning-off line 200 mV past its
   on level at once read 1.39 and 2.41 mT at 12.5%, and a trigger 350 and
   450 mV ahead of the line read 1.65 and 1.62 mT at 7.1% and 1.45 and
   1.38 mT at 12.8%. Every form that swept the handover faster moved the
   source node faster, and none was kept.

   With the landed delay the rectified offset's sigma, from each pair
   device's sensitivity at every corner and the kit's threshold mismatch,
   is 2.74 mT at slow, 3.17 mT at tt, 3.62 mT at slow_cold and 3.72 mT at
   fast (make sensitivity at commit 8d28bfd, 0.70 and 0.73 mT/mV for stage
   1's PMOS and NMOS pair devices at tt, 0.80 and 0.88 mT/mV at fast), and
   the chopped untrimmed offset over 30 samples at tt is 3.92 mT sigma
   (make spread at the same commit). Both stay above the 1.0 mT target, which is
   listed in the pending list with these figures.

1.30 Offset rows met on another draw of the same spread
   The power-down switches added devices to the netlist, so the six
   mismatch samples of the trim bench are new draws. Single trim runs at
   each corner on the power-down circuits (signoff sim, array extracted,
   other blocks schematic) trimmed every sample within offset_27c,
   offset_temperature and offset_duty, and the trim accepted all six. The
   chopped untrimmed offsets still read 10.3 to 11.0 mT at 3 sigma over
   the four corners against the chopped_offset_spread limit of 8.2 mT, and
   the rectified part of note 1.28 is unchanged, so only the draw moved
   the three rows. A draw like the earlier fast sample 4, whose chopped
   offset lies beyond the offset DAC's range, now fails trim_accepted as
   well as the offset rows.

1.29 Ramp currents and the NMOS ceiling's replica
   Operating points of the chop deck at tt read the ramp currents at 201
   and 172 uA on a PMOS line (sink and source) and 102 and 85 uA on an NMOS
   line, where the comments stated 210, 212, 100 and 93 uA. The PMOS
   sources copy a diode of 8 um and the NMOS sinks one of 4 um, and each
   copy's enable switch drops part of its gate drive. Drawing the references
   and the copies as units of 10 um (m and mult set to the unit count, 23,
   19, 8 and 11 units) read 196, 169, 80 and 101 uA, but the chop bench's
   dip at tt rose from 4.59 to 5.66% (5.73% with nine units on the NMOS
   source), so the units were not kept and the comments now give the
   simulated currents. The NMOS lines' ceilings carry 80 to 87 uA in 48 um
   and their replica 41 to 42 uA in 18 um, 1.7 against 2.3 uA/um, which
   left the NMOS lines 21 to 34 mV below vncas. The replica is now 24 um,
   the ceilings' density and finger width.

1.31 Trimmed offset across temperature beyond six draws
   The trim bench holds offset_temperature over six draws a corner. A run
   of 16 draws at slow and at tt with 3.6 V and -40 C (make drift, readings
   at a relative tolerance of 1e-4, note 3.27) read -1.653 mT at slow
   sample 15 against 1.5 mT on the driver of commit f5e64d4, and up to
   1.485 mT at the cold corner. That draw's chopped untrimmed offset reads
   6.6 mT at 27 C on the slow process. Its residual is the move of the
   rectified part (note 1.28) from the trim's 27 C and 3.3 V to the corner,
   because the offset DAC's correction moves only a few percent.

   Copies of the chop bench without mismatch, with 5 mV on the gate of
   stage 1's PMOS or NMOS pair device a as in make sensitivity, gave each
   pair's sensitivity against supply and temperature. The turn-off delay
   charged 18 fF from a 10 uA source up to the sense inverter's threshold,
   which follows VDD, so the sensitivity moved +-12% from 3.0 to 3.6 V;
   with the delay chain on an ideal 3.3 V supply (a copy only) it moved
   -5 and +3%. Temperature moved it +12 and +17% at -40 C, as the pair
   devices' gm/I rises while both gates sit at the on level, and by -3 and
   -12% at 125 C. The drift bench gained slow_cold once the first attempt
   moved the largest residual there.

   Attempt 1 (commit c4c33b4) charged the capacitor through a long switch
   and a poly resistor on each side (PMOS W 1, L 0.9 with 72 um of
   res_high_po, NMOS W 0.5, L 1.4 with 98 um), an RC time up to a threshold
   near half the supply, whose MOS share grows with temperature. It held
   the supply at 3.3 and 3.6 V, but the switches' resistance rose at
   3.0 V, so at 3.0 V and -40 C the cold and the low supply added. Attempt
   2 (commit af0f127) adds a 5 uA copy of IBIAS beside each resistor, which
   lengthens the delay with VDD as the first driver's source did, and gives
   the switches more of the delay (L 1.45 and 2.3, with 64 and 86 um). The
   form kept is attempt 2 with the capacitor at 3.3 um square in place of
   3 um (commit aea44a7), because make crossings then read the slowest edge
   at 5.048 ns at fast_hot_low and the PMOS crossing 101.3 mV from vpcas at
   fast_hot, both met on the circuits of commit f5e64d4 (4.62 ns and
   56.0 mV at worst), and the larger capacitor brings them to 4.931 ns and
   84.3 mV. The table below gives the ratio of each corner's sensitivity
   (PMOS, NMOS) to that of the same process at 27 C and 3.3 V, the
   sensitivity at tt and fast, and the nominal dip at tt and fast.

   ================================  ==========  ==========  ==========  ==========
   Corner                            f5e64d4     attempt 1   attempt 2   kept
   ================================  ==========  ==========  ==========  ==========
   tt, 3.0 V, 27 C                   0.89 0.88   1.05 1.03   1.04 1.02   1.04 1.03
   tt, 3.6 V, 27 C                   1.12 1.12   0.97 0.97   0.97 0.98   0.98 0.98
   tt, 3.3 V, -40 C                  1.12 1.17   1.04 1.09   1.01 1.05   1.02 1.07
   tt, 3.6 V, -40 C                  1.24 1.31   1.00 1.05   0.98 1.03   0.99 1.04
   tt, 3.0 V, -40 C                  1.00 1.04   1.11 1.15   1.06 1.09   1.06 1.10
   tt, 3.0 V, 125 C                  0.86 0.75   1.12 0.99   1.14 1.01   1.13 1.00
   slow (ss, 3.0 V, 125 C)           0.84 0.74   1.08 0.96   1.10 0.98   1.08 0.96
   slow_cold (ss, 3.0 V, -40 C)      1.01 1.05   1.12 1.16   1.08 1.11   1.07 1.11
   tt sensitivity (mT/mV)            0.70 0.73   0.53 0.55   0.45 0.46   0.50 0.52
   fast sensitivity (mT/mV)          0.80 0.88   0.41 0.44   0.35 0.37   0.40 0.42
   dip at tt and fast (%)            4.58 4.70   4.68 4.83   4.63 4.75   4.63 4.76
   ================================  ==========  ==========  ==========  ==========

   Each form was judged on the drift bench's 16 draws, whose worst
   residual and sigma at each corner are listed below (the drift bench on
   the circuits of each commit; typical_cold is tt at 3.6 V and -40 C, and
   the first driver's slow_cold run was made once the corner was added).

   ====================  ============  ============  ============  ============
   Corner (mT)           f5e64d4       attempt 1     attempt 2     kept
   ====================  ============  ============  ============  ============
   slow, worst           -1.653        0.285         -0.403        -0.503
   slow, sigma           0.547         0.167         0.187         0.195
   slow_cold, worst      0.461         1.420         0.652         0.799
   slow_cold, sigma      0.174         0.547         0.312         0.398
   typical_cold, worst   1.485         0.319         -0.251        0.253
   typical_cold, sigma   0.578         0.120         0.136         0.111
   ====================  ============  ============  ============  ============

   Forms tried on the same copies before attempt 1 were not run on the
   drift bench:

   - Poly resistors behind the short switches (95 and 130 um) held the
     supply within 2% but left +5 and +10% at 3.6 V and -40 C and -9% on
     the NMOS pair at slow.
   - Long-channel NMOS and PMOS resistors beside the 10 uA sources (W 0.42
     and 0.8, L 20) cut the delay to 3.9 to 4.9 ns, mostly through the
     charge that their channels share with the capacitor, and read 0.40 and
     0.42 mT/mV at tt within 9% over the corners, but the dip at fast read
     5.27%.
   - A long-channel inverter on the delay node in parallel loaded clk_n,
     lengthened the delay to 8 ns and read 0.80 mT/mV at tt.
   - Switches at L 3 and 4.5 with 67 and 91 um of poly gave a 9 ns delay
     and turned the temperature move over (0.94 at 3.6 V and -40 C, 1.14 at
     3.0 V and 125 C), and at a third of that resistance the delay fell to
     3.4 ns and the dip rose to 8 to 14%, break before make.

   The kept form lowers the rectified sigma at every corner but slow
   (make sensitivity at commit aea44a7: 2.26, 2.84, 3.06 and 1.82 mT at
   tt, slow, slow_cold and fast, against 3.17, 2.74, 3.62 and 3.72 mT), and
   over 30 draws at tt the chopped untrimmed offset's sigma falls to
   2.83 mT (make spread at commit aea44a7) from 3.92 mT (commit 8d28bfd).
   Its largest move is still +13% on the PMOS pair at 3.0 V and 125 C and
   +11% on the NMOS pair at slow_cold, because the two pairs follow
   temperature in opposite directions at the hot end and share one delay.

   The drift runs' trim refused a few draws that it trims within the row.
   With attempt 2 it refused tt sample 1, whose final offset read 1.61 mV
   against half its measured 3.21 mV step. With the kept form it refused
   sample 15 on the slow process, whose first correction was too small to
   measure the step, so the final offset of -1.75 mV was held to half of
   the nominal 3.1 mV step, while the high R corner's step is about
   3.6 mV. Both were limits of the trim, not of the offset, and neither
   draw is among the trim bench's six; note 1.33 mends the trim.

   The delay devices changed the netlist, so every later device drew new
   mismatch in both attempts. The CI run of attempt 1 read
   chopped_offset_spread at 16.78 mT at slow_cold on its draw, where two of
   six draws read 7.41 and 7.43 mT, against 11.03 mT before. Copies of the
   first driver and of attempt 1 with the other's delay devices left as
   unconnected dummies draw the same mismatch everywhere else. Over those
   30 draws the chopped untrimmed offset (make spread's bench) has a sigma
   of 3.49 mT with the first delay and 2.92 mT with attempt 1 at tt, and
   3.84 and 3.69 mT at slow_cold, and the difference between the two
   drivers on the same draw has a sigma of 0.68 and 0.28 mT. So the larger
   figure came from the draw, and the change narrowed the spread.

   The turn-off delay costs supply headroom at the slow corner. The
   headroom row's margin before the Hall gain at S2 falls 1% is 34.65 mV at
   slow in the CI run of commit 3510018 (kept form), 46.99 mV with the
   3 um capacitor of commit 4a6316f and 9.35 mV with attempt 1 (CI run of
   commit c4c33b4), against 152.65 mV with the first delay (CI run of
   commit 00a61e3); slow_cold keeps 159.04 mV. The row is met, and its
   cause within the delay was not traced in these runs.

1.32 Off-level kick at the hot crossings
   Since the off_level_kick row reads the off followers' gates vcp and vfn
   (design review R27), the crossings had not been run until the make
   crossings run of commit aea44a7, which read vfn's kick at 22.15 mV at
   fast_hot (ff, 3.6 V, 125 C, low R and C), 22.05 mV at fast_hot_low and
   21.93 mV at slow_low_rc against 20 mV. The same benches on the circuits
   of commit f5e64d4 read 22.82 mV at fast_hot, so the turn-off delay's
   change did not cause it. The case is listed in the pending list and is
   not yet mended. The same run met chopper_edge_fast at fast_high_rc
   (3.033 ns), whose pending row came from the driver of commit 2b85488,
   and the circuits of commit f5e64d4 read 3.034 ns there, so that row left
   the list.

1.33 Trim refused a part within the offset row
   The trim refused a part whose final offset lay beyond half the offset
   step, and it took the nominal 3.1 mV as that step whenever its first
   correction moved under four codes. On the high R corner the step is
   about 3.6 mV, so the best code can leave up to 1.8 mV, and a part whose
   best code left 1.55 to 1.8 mV was refused while it met the 0.25 mT of
   the residual offset at 27 C. Sample 15 of make drift on the slow
   process moved three codes (32 to 29), went to 30 on the offset again,
   came back to 29 as the better neighbour at BIAS 12, and read -1.75 mV
   (-0.175 mT at 10 mV/mT), refused at slow and slow_cold (make drift at
   commit aea44a7). With attempt 2 of note 1.31, tt sample 1 was refused
   at 1.61 mV against half of a measured 3.21 mV step.

   The trim now refuses the part when its final offset lies beyond 0.25 mT
   at 10 mV/mT (2.5 mV), the same reading and limit as the offset_27c row,
   so no part that it accepts misses that row and none that meets it is
   refused for its offset. The search for a nearer neighbouring code still
   starts beyond half a step, and every other refusal is unchanged. A unit
   test of a 3.6 mV step and 8.9 mV of offset, whose best code leaves
   1.7 mV, failed on the old procedure (commit 3be5633) and passes now.
   Commit b4b56dd first referred the offset at the final gain, which
   accepted a part with 2.55 mV at 10.25 mV/mT that offset_27c reads at
   0.255 mT, so the limit moved to the row's own 10 mV/mT. In make drift at
   commit b4b56dd the trim accepts all 48 draws, and every residual is the
   same as at commit aea44a7 to the printed digit, since only the verdict
   changed; every draw's offset at 27 C lies within 0.178 mT, so the later
   limit accepts the same draws. The six draws a
   corner of the trim bench include none in the window of 1.55 to 2.5 mV,
   and in the CI run of commit 1352fc8 its figures equal those of the CI
   run of commit 3510018.

2. Blocks
=========

2.1 Preamplifier bandwidth at the slow corner
   At 125 C the weak-inversion input pair loses about 25% of its gm and the
   MIM is 11% high, so a first cut set to 0.8 MHz at tt fell to exactly
   0.6 MHz at slow. The tail went to 200 uA and the Miller capacitor was
   retuned, which puts tt at 0.98 MHz.

2.2 Preamplifier noise
   The PMOS load's thermal noise gave 7.5 nV/rtHz. A longer load (L 8) and
   more tail current bring it to 7.0 nV/rtHz at tt.

2.3 Sallen-Key amplifier input range
   One input pair cannot cover 0.9 to 2.1 V at 3.0 V, because the gate-source
   voltages at slow and -40 C are 0.9 V (NMOS) and 1.35 V (PMOS). The filter
   amplifier has both pairs, and a switch hands the range to the PMOS pair
   only near the bottom, so the centre stays on the NMOS pair.

2.4 Sallen-Key stopband at the fast corner
   With RC 27% low an ideal second-order response gives only 37.3 dB at
   4 MHz. The follower was slowed (5 uA tails, 4 pF) to add a closed-loop
   pole near 2 MHz, which gives 42 dB at fast for 0.1 dB of peaking.

2.5 Chopper driver edge spread
   One wide poly resistor per line gave edges from 3.2 to 6.1 ns over the
   corners, because the body resistance and the hot load capacitance rise
   together. Short narrow segments, whose heads carry half the resistance
   with no temperature coefficient, and wider switches bring the spread to
   3.1 to 4.9 ns.

2.6 Level replica margin
   The first replica left the stage source at -0.03 V of margin at code 31
   at every corner. The shortfall was nearly constant, so a series margin
   resistor in each replica (0.175 V PMOS side, 0.125 V NMOS side) fixed it.

2.7 Level buffer output impedance
   A single-stage follower has about 1/gm of output impedance, near
   1.2 kohm at 60 uA in weak inversion. The buffer is now a two-stage Miller
   amplifier with a 14.6 kohm nulling resistor, which puts the zero on the
   pole of the 10 pF decoupling capacitor.

2.8 Bias current copies
   The first copies were 2.4 to 3.5% high because input and copies saw
   different drain voltages. Stacked input diodes and a resistor-biased
   cascode mirror hold them within 0.1%.

2.9 Offset DAC gap at the midscale carry
   The first offset unit (PMOS W 0.5, L 3.5 at 72 nA) matched to 9.7%, and
   the 31/32 carry compares 63 units. Its ofsdac bench at tt (schematic,
   30 samples) gave a signed worst DNL of -0.22 +- 0.89 LSB, and 7 of the 30
   samples were not monotonic. A unit is now three W 0.5, L 20 devices in
   series. Narrow and long keeps it in strong inversion, where the current's
   sigma falls with length alone, so 0.56 to 0.87% costs 30 um2 a unit
   (2,850 um2 of PMOS gate for the DAC) instead of the 65-fold area that the
   first unit's density would need. The same bench now reads 0.012 +- 0.057
   LSB at tt and at most 0.22 LSB at 3 sigma (fast).

2.10 Bias DAC DNL without mismatch
   The first bias DAC read -0.62 LSB at the 15/16 carry at tt with no
   mismatch at all, and 3 of 30 samples were not monotonic. Its W 2 unit
   sat beside a W 16 bit and W 20 diode fingers, so narrow-width effects
   gave the bits different current densities. Every unit, bit and diode
   device is now W 1, L 20 (0.60 to 0.90% sigma, against 3.9% for the W 2,
   L 4 unit), and the systematic DNL is below 0.01 LSB at every corner.

2.11 Corner threshold shift scales with instance width
   With each bit drawn as one multi-finger instance, the offset DAC read
   -0.065 LSB (slow) and -0.095 LSB (slow_cold) at the 31/32 carry with no
   mismatch. The kit multiplies its ss and ff threshold shift by a factor
   of the instance's total width, so a W 16 bit and a W 0.5 bit shift by
   different amounts although their fingers are alike. Every unit device is
   now its own instance, which brings both DACs to within 0.007 LSB at
   every corner. The code switches also scale with their bits, so every
   unit sees the same drain voltage.

2.12 Level buffer tail in triode at slow_cold
   With vpcas at 1.0 V (slow_cold) the vpcas buffer's tail had 116 mV
   across it against 95 mV of saturation voltage. The bias, tail and sink
   devices are now four times wider at the same currents, which drops the
   saturation voltage to 56 mV and leaves 58 mV of margin. The phase margin
   is 63.7 to 73.6 deg on the chain and the array.

2.13 Unit arrays as multiplied kit instances
   With every DAC unit its own instance (2.11), the two DACs put about 340
   devices into every channel transient and tripled its cost (3.9). Each
   series position of a bit is now one kit instance with m and mult set to
   its unit count. m repeats the unit device, mult gives the kit's mismatch
   draw (its only one, on the threshold, scaled by 1/sqrt(l w mult)) the
   area of all the units, and the corner threshold shift still follows the
   unit's own width. ``benches/unit_mult.py`` (outside CI, schematic, tt,
   2000 seeds) read 0.2265% sigma for a bit of 32 separate units and
   0.2285% for the multiplied one, a ratio of 1.009. The offset DAC bench
   at slow (schematic, 30 samples, one run by hand) then read a DNL of
   -0.175 LSB at 3 sigma, against -0.128 to 0.147 LSB in the CI run before,
   and stayed monotonic in every sample. In the make test run of commit
   01a21e9 its worst was -0.266 LSB at 3 sigma (fast), against 0.223 LSB
   before, on new mismatch draws, since every instance after the DACs in
   the netlist now draws a different number.

3. Benches
==========

3.1 Figure names
   ``signoff`` ignores a printed ``bench.name = value`` and reads plain
   ``name = value``, adding the bench name itself. Every deck and the
   measurement script print plain names.

3.2 Inline comments after a device
   A ``*`` after a device on the same line is an ngspice error. Inline
   reasons use ``$``.

3.3 Vectors across analyses
   A new .ac run opens a new plot, so ratios from the voltage-injection run
   are read back as ``{$voltage_plot}.tv`` or ``ac1.v(...)`` before the
   tables are written.

3.4 Loop gain read from 1 mHz
   With the OTA's longer loads its DC gain rose until the loop's dominant
   pole fell below 1 kHz, where the sweep began. The current-injection ratio
   then read 90 deg late at the first point, and the margin measurement
   refused the loop as not positive. The loop bench now sweeps from 1 mHz.
   The filter amplifier met the same at fast_high_rc once its folding
   sources and mirror grew, and its loop sweep also starts at 1 mHz.

3.5 Trim run time
   A trim reading is a 7 us chopped transient. With gear steps of at most
   1 ns it took 18.6 s; trapezoidal steps of at most 4 ns took 8.0 s and
   read within 0.02 mV at zero field and 0.1 mV at +20 mT, so the trim
   readings use them. A trim at slow (15 readings) takes 108 s.

3.6 Start-up against the operating point
   The start-up figure asked only when OUT stopped moving, so a channel
   whose loop never started, with OUT held at VREF by its load, passed in
   about 2 us. The deck now finds the operating point in each held phase
   after the ramp, and the figure counts as never settled unless the last
   period's OUT lies within 1 mT of the phases' average and the plate
   current within 2% of theirs. IBIAS ramps with the supply. At slow the
   channel settles in 12.3 us, against 8.1 us with IBIAS present from the
   start.

3.7 Operating points of the offset DAC bench
   With one instance per unit, each of the 64 operating points fell back to
   gmin stepping and took 0.5 s. The preamplifier loop was the cause (the
   DAC alone converges directly), and nodesets on its nodes and the DAC's
   diode stack let Newton converge at every corner, 4 s a run. The
   Sallen-Key filter was left out of that bench, because it draws no DC
   current from pout and its amplifier does not converge from a nodeset.

3.8 Noise contributors ranked behind a NaN
   With the array extracted the ranking listed bias devices of 4.6 nV/rtHz
   first and none of the array's. The kit gives the driver's fully-on NMOS
   devices no finite noise, and one NaN in the list stopped the sort from
   ordering it. Devices without a finite noise are now set apart and printed
   by name, and the array's outer sinks rank first at 12.9 nV/rtHz.

3.9 CI run time
   The first whole CI run on the extracted array took 41.8 minutes and 327
   core-minutes on 8 cores, over the 150 core-minutes that a 2-core machine
   needs. A trim reading had grown from 8 s to 25 s, because the resized
   DACs put about 300 unit devices into every channel transient. Running 1,
   4 or 8 readings at once gave the same 24 s each, so the time is the
   simulation's own and not contention. The KLU solver read the same
   figures 30% faster in single runs, and a whole CI run with it took 36.4
   minutes and 285 core-minutes, but one trim reading at slow, the start-up
   run at slow and the driver bench at fast then failed to converge, so the
   decks keep the default solver. The DAC units' count is the larger lever,
   and 2.13 and 3.10 take it up.

3.10 Shorter chopped transients
   A trim reading ran 7 us and the chop bench 8 us. Readings of one 11 us
   run at tt and at ss (27 C and -40 C, zero field and +20 mT, schematic)
   moved by at most 0.07 mV between the average over 3 to 5 us and the
   one over 9 to 11 us, and the zero-field readings by at most 0.013 mV.
   A reading is now 3.5 us of settling and six periods (1.5 us) of average,
   and the chop bench stops at 5.5 us and still reads its last eight
   periods. A tmax of 8 ns in place of 4 ns saved nothing, as the edges set
   the step. At tt a trim (10 readings) went from 106 s to 79 s with the
   multiplied DAC units of 2.13 in place (readings of about 25 s each before
   them, 3.9), and the chop
   bench read the same dip and S1 figures and a ripple of 0.2308 against
   0.2297 mT.

3.11 Chop bench step
   The chop bench stepped at 0.2 ns. At fast (array extracted, other blocks
   schematic) a step of 0.5 ns read a ripple of 0.2157 against 0.217 mT, a
   dip of 11.46 against 11.51% and an S1 excursion of 7.689 against
   7.67 mV, in 30 s against 54 s of CPU time, so the bench now steps at
   0.5 ns, which still puts six or more points on every edge.

3.12 Trapezoidal trim readings
   Trapezoidal steps of at most 4 ns (3.5) had been checked at tt without
   mismatch only. On mismatch samples they read OUT up to 4.4 mV away from
   gear at 1 ns (slow sample 1 at 50.25% duty, 1.65099 against 1.65536 V;
   tt sample 2 at 49.75%, 1.6529 against 1.65113 V), which is up to 0.44 mT
   after trim, so the trim rows had read the integration's error. Gear at
   4 ns read within 0.2 mV of gear at 1 ns on the same three readings and
   gear at 2 ns within 0.05 mV, in 11.5, 12.7 and 14.8 s of CPU time
   against 6.2 s for trapezoidal steps. The readings now use gear at 4 ns,
   an error of at most about 0.02 mT, to keep CI within its budget, and
   average over four whole periods (1 us) in place of six, which a periodic
   output averages exactly. With these readings the offset_duty row read
   -0.168 to 0.181 mT at tt, slow and fast (6 samples each, one signoff sim
   per corner, array extracted), where trapezoidal readings had missed it
   with 0.29 mT at tt sample 2, so the row left the pending list. Read
   with gear at 1 ns, that sample's duty shifts were +0.055 and -0.056 mT,
   odd in the duty as 2 d Vos gives for 2.2 mV of chopped offset, where the
   trapezoidal readings had given +0.177 and -0.095 mT.

3.13 Settling from a held phase with mismatch
   The shorter runs of 3.10 were checked without mismatch only. A whole CI
   run then missed the ripple row with 0.918 mT at slow sample 2 (6 of 24
   samples above 0.5 mT), because OUT was still settling in the chop bench's
   window. Every chopped run starts from a held-phase operating point, and
   with mismatch the preamplifier's output steps by the chopped array offset
   times the gain when the choppers start, 144 mV in that sample, which the
   filter settles with its own overshoot. A 14 us run of the same sample
   read OUT 8 mV from its end at 3.5 us, 1.6 mV at 5 us and 0.4 mV at 6 us.
   The chop bench runs 8 us again (ripple 0.172 to 0.211 mT at slow, 6
   samples). Trim readings settle for 6 us, 0.46 mV (0.05 mT) from the end
   in the worst sample at 125 C. The readings for the IBIAS drift serve
   only as the difference between +20 mT and zero field, in which the common
   step cancels: at 3.5 us that difference read 0.1% from its end, so they
   keep 3.5 us. The trim bench at slow (6 samples) then read offset_27c
   -0.156 to 0.145 mT, offset_duty -0.171 to 0.163 mT and sensitivity
   9.852 to 9.937 mV/mT.

3.14 Vectors lost across operating points
   The section deck's codes 0 and 63 came out empty at first, because a
   vector made with let in the DC sweep's plot is gone once op opens a new
   one, and alter then read no value. The deck keeps the supply level and
   the code 0 reading as control variables (set) across the analyses.

3.15 Trim readings from the filter's input
   With the ramp driver a whole CI run took 238 core-minutes for the
   channel alone, 150 of them in the trim, whose readings each ran 7 us
   from a held phase (3.13). A 10 us run of one reading, on a mismatch
   sample drawn with seed 3 at ss, 27 C and zero field (schematic but the
   array), showed where the time goes: the preamplifier output, the bias
   levels and the array settle within 1.5 us, and only the Sallen-Key
   filter (pos, mid and out) rings on for 6 us with its own overshoot.
   The filter passes its input's average unchanged once settled, as no DC
   flows in its capacitors, and its buffer adds its offset. A reading is
   now the preamplifier output's average over four whole periods after
   1.5 us, plus the buffer's offset (out less pos) at the operating point.
   Against the average of OUT over 9 to 10 us of the same runs, the new
   reading was -0.050 mV off where the 7 us reading was -0.122 mV, and on
   four more runs (ss seed 3 at 125 C and +20 mT, ff seed 5 at -40 C and
   zero field and at 27 C and +20 mT, tt seed 7 at +20 mT with IBIAS 0.5%
   low) -0.177, +0.010, -0.073 and -0.089 mV against -0.236, -0.009,
   -0.001 and -0.106 mV. The buffer's offset at the operating point and its
   average at the end differed by 6 to 13 uV. The preamplifier output's
   one-microsecond average wanders by up to 0.2 mV on the last of these, so
   a reading is good to about 0.02 mT, as before. At tt without mismatch a
   trim run with 2 us of settling went from 299 s to 184 s of CPU time. At
   the slow corner, where the filter settles slowest, each run also reads
   its trimmed zero-field point from a 7 us run both ways, and the
   trim_reading row holds the difference within 0.1 mT.

3.16 Ripple with the settling tail taken out
   The chop bench ran 8 us so that its last eight periods of OUT saw the
   filter settled (3.13). The ripple is now the peak-to-peak of OUT less
   its running one-period mean, which removes the filter's slow tail and
   leaves the periodic part, and the run stops at 4 us. On an 8 us run of
   the bench at slow with the ss seed 3 sample, the plain peak-to-peak of
   the last eight periods read 1.005 mV, the new figure 0.785 mV there and
   0.858 mV over the periods ending at 4 us; at fast with the ff seed 5
   sample 1.413, 1.412 and 1.439 mV. So the old figure held up to 0.2 mV of
   tail, and the new one at 4 us reads up to 0.07 mV above the settled
   ripple. The dip read 4.198 and 4.608% either way.

3.17 Start-up windows from the record's first sample
   At a corner outside the lock the start-up figure stopped with "window
   outside the record", because ngspice's record started at 1.25 ps and the
   first window was placed from zero. The windows are now placed from the
   record's first sample with a tolerance of one time step; a unit test
   reads a record that starts at 1.25 ps, and one whose window starts more
   than a step before the record still fails.

3.18 The first command stopped at the first pending row
   ``make`` ran func, ac, dc, idd and step, then stopped at chop with
   "Error 1", because ``signoff sim`` exits non-zero when a row misses, and
   the dip row was pending; noise, loop, preamp and filter never ran. The
   typical target now runs each bench in turn under benches/typical.py,
   prints its figures, and ends with the rows that missed. A miss of a row
   on the pending list or of a stretch row is printed and passes; any other
   miss, a bench that fails without a missed row, or a missing figure fails
   the target. Unit tests run the loop with a bench that misses a pending
   row, one that misses another row, and one that fails outright.

3.19 CI run time with the ramp driver
   A whole CI run of the ramp driver's first state took 238 core-minutes
   for the channel alone, 150 of them in the trim. With the trim readings
   of 3.15 (2 us of settling at first) and the chop bench of 3.16, a run of
   make test took 177 core-minutes without the array's configuration. With
   1.5 us of settling, the check reading at the slow corner only and the
   chop bench at 4 us, the clean-clone CI run of commit 2b85488 took 150.5
   core-minutes. The headroom staircase then stopped 0.3 V below the
   corner's supply in place of 0.5 V; the smallest margin of that run was
   181 mV at slow, and slow_cold, the tightest corner with the RC driver,
   read 421 mV. The clean-clone CI run of commit 86c45ca took 144.7
   core-minutes and 19.3 minutes, and that of commit 4a15d13 137.4
   core-minutes and 18.5 minutes.

3.20 Headroom staircase's last window past the record
   With the staircase stopping at 26 us the headroom figure stopped with
   "window 2.55e-05 to 2.6e-05 s outside the record" at slow_cold, because
   24 us plus the 2 us step reads 2.6000000000000002e-05 s in floating point,
   just past the record's last sample at 26 us. The last level's window now
   ends at the record's end where it lies within rounding of it; a unit test
   reads a 26 us staircase, and a record 0.3 us short still fails.

3.21 Level buffer bench with the landed replica's size
   The level buffer bench copies biasgen's replica followers onto its test
   buffers. Its PMOS copy kept W 36, L 1 after biasgen's replica went to
   W 18, L 0.5 (1.23), so the bench's NMOS-level loop ran with another
   follower than the product's, and the CI run of commit 86c45ca read it so.
   The copy now matches; single runs read a phase margin of 54.15 deg at
   fast and 63.99 deg at slow_cold and a load step of 329.9 mV on vncas's
   copy at fast, against 54.15 deg, 63.99 deg and 326.0 mV before
   (schematic but the array).

3.22 CI run time with the new rows
   The CI run on a clean clone of commit 61e5d29 took 20.5 minutes and
   154.1 core-minutes, over the budget of 150, with the saturation bench
   added and the dip row sharing the ripple row's chopped runs. The
   headroom and start-up benches now step at 2 ns in place of 1 ns, both
   with gear. Single runs at slow read the headroom margin at 152.1 mV
   against 158.2 mV and the start-up time at 12.425 us against 12.425 us in
   that CI run, and took 114 and 105 s of CPU time.

3.23 Power-down current read while the plate still settles
   The powerdown bench first read 0.423 uA at tt, more than the junction
   and subthreshold leakage of the switched-off devices suggested. A copy
   of its deck read 0.397 uA at 10 us and 9 nA at 300 us, and an operating
   point with PD high read 23 nA, so the bench's window 9 to 10 us after PD
   rises still holds the slow discharge of the plate and stage nodes
   through devices in subthreshold. The row keeps that window, which gives
   the larger figure, because a chip that powers RIESH down for 10 us sees
   that current (schematic but the array, tt).

3.24 Held CLK level lost in the power-down operating point
   The first wake-up deck gave the CLK source a DC value of 0 and a pulse
   that starts high for the CLK-held-high run. ngspice takes the DC value
   for the operating point, so both wake-up runs started from the CLK-low
   state and gave the same figure. The source's DC value now follows the
   held level (schematic but the array, tt).

3.25 CI run time with power-down and the block-level model
   Single runs before the CI run put the start-up bench at about 200 s of
   CPU time a corner with its two PD releases, against 105 s for the ramp
   alone, and the new planted fault reruns the model bench at every
   corner, so the estimate came near the budget. The S1 excursion row now
   takes the ripple row's six samples, which share their runs and drop the
   chop bench's nominal run at each corner. The CI run on a clean clone of
   commit 00a61e3 took 19.7 minutes and 132.5 core-minutes, below the
   138.2 of commit 8d28bfd, because the block-level model bench ran in
   75.6 s at tt against 159.3 s for the bench before it.

3.26 Ripple curve on a run that is no longer made
   With the S1 excursion row on the ripple row's samples the chop bench no
   longer makes its nominal run, and the datasheet's ripple curve, which
   read that run at tt, stopped the plots of the CI run of commit 00a61e3
   with a missing table. The curve now takes the first mismatch sample at
   tt beside the sample of the largest ripple.

3.27 Trim readings at ngspice's default tolerance
   A trim reading of slow sample 15 at 27 C and 3.3 V (default codes) read
   1.71617 V at ngspice's default relative tolerance of 1e-3, 1.71736,
   1.71745 and 1.71763 V at 3e-4, 2e-4 and 1e-4, and 1.71755 V with trtol
   at 1 in place of 7. A step limit of 1 ns in place of 4 ns moved it by
   0.04 mV. The run at 1e-4 took 22.6 s of CPU against 11.8 s. The drift
   bench reads at 1e-4, because its residual is the small difference of two
   readings at different conditions. On slow_cold sample 2 of the kept
   driver it trims to codes 17 and 14 (0.158 mT at 27 C) and reads
   1.420 mT, where the CI trim bench at the default tolerance trimmed the
   same draw to codes 16 and 14 (-0.010 mT at 27 C) and read 1.177 mT.
   The trim bench in CI keeps the default, since 1e-4 would double its
   share of the CI budget, so its readings can be off by about 1.5 mV
   (0.15 mT) and its codes by one step, and the drift record is the
   reference for offset_temperature.

3.28 CI over its core-minute budget on a slower machine
   The CI run of commit 3510018 on a clean clone held to 2 cores took 88.1
   minutes and 167.7 core-minutes, and the run of the landed commit
   f5e64d4 on 8 cores took 156.6 core-minutes the same day, where it took
   126.8 when it was committed. Copies of the start-up bench at tt and of
   one trim reading with either chopper driver took 265 and 253 s and
   13.3 and 13.1 s of CPU time, so the machine, not the driver, had grown
   slower. The trim bench was half of the channel's share (76 of 157
   core-minutes over its 369 readings), and slow and slow_cold trim the
   same draw on the same process at 27 C and 3.3 V, so each of their six
   draws ran its eight or nine trim and duty readings twice. A reading is
   now kept under a digest of its inputs, the header's comment and .temp
   lines left out, and the second corner takes it. On slow and slow_cold
   samples 1 and 2 (signoff sim of the trim bench) slow took 8 of its
   readings from slow_cold, and all four runs printed the figures of the
   CI run of commit 42d2df8 digit for digit. In the CI run of commit
   5ce5a95 slow_cold took 46 readings from slow, its values table equals
   that of the run of 3510018, and the run took 20.7 minutes and 139.6
   core-minutes on 8 cores, against 145.4 for the run of 42d2df8.

3.29 A row taken off the pending list on one run's figure
   chopped_offset_spread read 7.62 mT at 3 sigma in the CI run of commit
   4a6316f, so its pending row was removed, and on the kept driver of
   commit aea44a7 it read 8.30 mT at slow_cold (CI run of commit 56f4c98),
   which failed that submission. The six-draw bound moves with each
   netlist change's new draw, and make spread at aea44a7 had put its
   3 sigma bounds at -8.41 and 8.57 mT at tt. The row is back on the
   pending list, and a row leaves it only when the run of the commit that
   lands meets it.

3.30 Start-up bench past its time-out on a slow day
   The CI run of commit 4175f92 on a clean clone on 8 cores took 36.4
   minutes and 257 core-minutes, against 19.6 and 131.4 for the run of
   commit 6f70ef2 the day before on the same circuits and benches. Its trim
   runs took about 18.5 s of wall time a reading, and the start-up bench
   ran past its 6 minutes at every corner, so the run failed with no
   start-up or wake-up figure. After the run a copy of one trim reading
   took 11.8 s alone and 11.5 to 12.4 s with eight copies at once, and a
   copy of the tt start-up run took 236 s alone (288 s in the run of commit
   3510018 on 2 cores), so the machine had been slower during the run,
   and 6 minutes left too little margin. The slowest runs of the model,
   func and dc benches had reached 3.6 of 4, 2.1 of 4 and 1.4 of 2
   minutes. The configuration now sets patience = 2, which doubles every
   bench's time-out. The CI run of commit 1352fc8 then took 21.9 minutes
   and 146.6 core-minutes, and that of commit 4a4a701, on the same benches
   and readings, 26.2 minutes and 178.2 core-minutes, over the budget of
   150; its trim runs spanned 72.6 minutes and its start-up runs 22.7 of
   the 167 minutes that its bench runs spanned. No bench has been cut, so
   on a slow day the budget is not held.

4. Layout
=========

4.1 Latch-up distance across 20 um fingers
   A first test cell with one tap strip below a row of W 20 um fingers
   failed Magic's LU.2 and LU.3, because the far edge of the diffusion lay
   more than 15 um from a tap. Every row of the array now has a tap strip
   both above and below it, so no diffusion is more than about 11 um from a
   tap.

4.2 Magic's netlist once the extracted key is set
   With ``extracted`` set in the array's configuration, ``signoff extract``
   wrote the project's netlist to ``build/extracted/stages.spice`` instead of
   Magic's, and failed when that file was missing, so the finger merge had
   nothing to read. The key now takes its path from a variable, and
   ``make extracted`` runs the extraction with ``-D merged=``, which leaves
   the key empty and writes Magic's own netlist.

4.3 Dummy resistor strips in the finger merge
   The first merge took a device as a dummy only when all its terminals
   shared one net, and stopped at the PMOS dummy strips, whose ends sit on
   VDD while their body is the substrate (VSS). A dummy is now a device whose
   conducting terminals and gate share one net; any other device that the
   schematic lacks still stops the merge.

4.4 Mirrored coupling on the wrong pairs of nets
   The first cut of the array's coupling print compared the capacitance
   between pairs of nets under a mirror mapping that did not follow the
   schematic's stages, and stopped at the extraction's unnamed internal
   nets. It now sums every capacitor on each named net of a mirrored pair
   (stage 1 against 5, 2 against 4, pa against pb, na against nb), passes
   over unnamed nets, and prints each pair's totals and the largest
   difference, 15.02 fF on sn1 against sn5 (make extracted at commit
   7080e8e).

5. Model
========

5.1 Ripple read during the model's start-up
   The first model started its second-order section at rest at its first
   input, ripple included, and the chop bench's record (last eight periods
   of 5.5 us) read 51 uV peak to peak where the periodic ripple is 28 uV
   (typical parameter set, model). Starting at the input less the ripple
   leaves only the missing periodic slope, which decays with the section,
   and read 31 uV. The runner now reads the last eight periods
   after twelve of the section's time constants, at least the bench's
   5.5 us, and reads 27.8 uV.

5.2 Bandwidth bisected to the wrong level
   The first bandwidth search bisected to 1/sqrt(2) of the static gain,
   while measure.bandwidth looks for exactly 3 dB, so both bracketing points
   lay below its level and the crossing was interpolated from the reference
   point, 294.9 kHz instead of 296.6 kHz. The search now uses the same 3 dB
   level.

5.3 Icarus traps
   Icarus 13 takes ``within`` as a keyword, returns 1 from ``$isunknown`` of
   a concatenation whose bits are all known, and fails at run time on a
   ``string`` variable in a ``case``. The model checks each input with its
   own ``$isunknown``, and the figures testbench keeps its plusarg choices
   in vectors.

5.4 Ripple held by the edges' second harmonic
   The first model bench took the square wave's amplitude from the 4 MHz
   component at the preamplifier output (4.3 mV at tt). Filtered by the
   section it gave a ripple of about 0.005 mT against the channel's 0.237 mT
   in the same chopped run (tt, schematic blocks with the array extracted),
   because the channel's ripple at OUT is mostly the edges' 8 MHz second
   harmonic (199 uV against 19 uV at 4 MHz), which a square wave at the
   chopping frequency does not hold. The bench now sets the amplitude so
   that the model's peak-to-peak at OUT equals the channel's, 165 mV at tt,
   so the model's ripple row repeats the channel's nominal figure and its
   spectrum is not the channel's.

5.5 Section fitted on its magnitude
   A fit of 1/H to the S2-to-OUT response, real and imaginary parts, read
   f0 239 kHz and Q 0.87 at tt, whose -3 dB point of 281 kHz lay 11% below
   the response's own 316 kHz, because the preamplifier's pole adds phase
   that a second-order section cannot hold. The fit now matches 1/|H|^2 up
   to 1.2 times the -3 dB frequency, and reads 305 kHz, Q 0.734 and 316 kHz.
   Its first form, without a constant term, read Q 0.3605 for a known 0.36
   in its test, because the response at the first frequency already lies
   below the DC level, so the fit now takes the level as a third term.

5.6 Model parameters from block runs
   The plate deck first left S2 with its wire load alone. Its held figures
   matched the channel's held run to every printed digit at tt (1.73171 mA
   and 0.20237 V/T), but its switching loss read 1.65% against the
   channel's 1.88%, and 2 pF on S2 gave 1.84% and 10 pF 1.92%. The
   preamplifier's input, measured on the section bench, is 6 to 9 pF from
   1 to 50 MHz. With the preamplifier and its gain network on S2 the
   chopped averages at -10 and +10 mT agreed with the channel's within
   0.1 uV, so the deck keeps them as the load and reads nothing behind S2.
   One run with the field stepped at 1.25 us had not settled at slow, where
   the average at S2 still moved 3 uV a period 1 us after the step, because
   the preamplifier's output settles behind it. Two runs of 1.5 us, each
   from its operating point at its own field, settle: at slow the difference
   of their averages moved by 1e-5 of itself after 1 us. The channel's own
   ripple at S2, averaged over six periods and passed through the section's
   response up to 400 MHz, gave 0.21 mV peak-to-peak at OUT against 0.37 mV
   for the channel's OUT averaged the same way, with the 8 MHz harmonic at a
   fifth of the channel's, so
   the ripple's amplitude stays scaled on the channel, now on the func run
   at -10 mT (6.0 to 7.5 us, after OUT has settled). These were runs on
   copies at tt and slow outside CI, schematic blocks with the array
   extracted, on the way to commit d4f8b7a. With this deck the bench took
   78 to 92 s of user time at tt in four runs (two of them on the copy with
   the planted fault), against 134 and 137 s for the bench before it, one
   run at a time on a machine shared with other work.
