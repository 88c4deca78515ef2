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

1.11 Replica mismatch against the stack margins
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

1.12 Driver edges on the chain's own levels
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
   1.11, 1.12 and 2.9 the chop bench's plate current dip is 9.4 to 11.7%,
   up from 7.7 to 9.8%, and S1 moves 5.8 to 9.8 mV.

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

2.9 Level buffer tail in triode at slow_cold
   With vpcas at 1.0 V (slow_cold) the vpcas buffer's tail had 116 mV
   across it against 95 mV of saturation voltage. The bias, tail and sink
   devices are now four times wider at the same currents, which drops the
   saturation voltage to 56 mV and leaves 58 mV of margin. The phase margin
   is 63.7 to 73.6 deg on the chain and the array.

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
