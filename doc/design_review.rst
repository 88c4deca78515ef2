.. ----------------------------------------------------------------------------
.. design_review.rst : findings against the plan and their coverage
.. ----------------------------------------------------------------------------

=====================
RIESH design review
=====================

1. Findings
===========

The plan was worked through at the worst corner with real loads before any
circuit was drawn, and later by a second reading of the plan. A third reading
took the landed channel with the array extracted. Its findings R19 to R24
are in the table, with R25 to R29 from a fourth reading of the ramp driver
and the split levels, R30 from a run over more mismatch draws, and R31 from
the trim's record on that run. The table below holds each finding that was
shown with a failing case, its severity, the fix taken, and the bench or run
that covers it. Figure names are those that ``signoff`` prints
(bench.figure).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Chopper gates crossing at mid-swing leave both pair devices below
       threshold for 2 to 3 ns per edge, and the unequal PMOS and NMOS loss
       puts 0.8 to 1.6 pC on the plate common mode every edge.
     - Serious
     - Make-before-break steering. Each gate swings about 0.7 V beyond its
       on level, the turning-on line leads and the turning-off line lags by
       one edge, so the lines of a pair cross within 0.1 V of the on level.
     - ``chopdrv.cross_p_mv``, ``chopdrv.cross_n_mv`` and
       ``chopdrv.skew_ns`` on the driver; ``chop.dip_pct`` (at most 5%)
       and ``chop.s1_mv`` (at most 10 mV) on the channel, every corner.
   * - R2
     - The pair gate charge lands on vpcas and vncas, 1 to 2.5 pC per edge,
       and a diode-referenced level shifts 50 to 100 mV against a stack
       margin of about 120 mV.
     - Serious
     - Reduced swing from R1, and both on levels come from two-stage
       buffers that sink and source 40 uA, with 10 pF of decoupling.
     - ``levels.shift_mv`` (at most 10 mV, bias code 31, every corner);
       ``levelbuf.pm_deg`` (at least 50 deg); ``startup.settle_us`` with
       CLK running.
   * - R3
     - A sink leaving saturation at slow and code 31 holds the plate current
       but shorts the Hall voltage, and a sweep with VREF fixed never moves
       the sink side.
     - Serious
     - The headroom sweep moves VREF with VDD/2, runs with the choppers
       running, and reports the margin for the plate current and for the
       Hall gain at S2.
     - ``headroom.margin_mv`` (printed twice), every corner.
   * - R4
     - The switching loss exists only while the choppers run, so held-phase
       trim readings end 2.5 to 4% high.
     - Serious
     - Every trim reading is a chopped transient averaged over six whole
       periods after 3.5 us of settling, and the model takes the switching
       loss as its own parameter from a chopped run at the corner (0.84 to
       2.5% over the four corners in the make test run of commit 01a21e9).
     - ``trim.sens_mv_per_mt``; ``model.sens_error_pct`` (model_agreement)
       with ``model.switch_loss_pct`` printed, every corner.
   * - R5
     - A trim of about eight readings of up to 7 us each does not fit in
       3 minutes.
     - Serious
     - Readings are cached by their conditions and reused within a run; the
       trim bench gets 12 minutes.
     - Run times recorded in the README.
   * - M1
     - Start-up measured against the run's own end lets a 20 us tail pass.
     - Minor
     - A record whose one-period average still moves by more than 0.1 mT
       over its last 2 us reports its full length as the settling time.
     - ``startup.settle_us``; unit test of the drift rule.
   * - M2
     - The bias DAC step is 1.19% at code 0, so trim quantisation is 0.6%.
     - Minor
     - The sensitivity budget uses 0.6%.
     - ``trim.sens_mv_per_mt`` over six samples.
   * - M3
     - The offset DAC step follows the feedback resistor's corner and
       temperature coefficient, 0.40 mT at high poly.
     - Minor
     - Offset DAC unit from IBIAS, nominal step 3.1 mV (0.31 mT), OTA and
       preamplifier offset sigma at most 0.3 mV.
     - ``trim.offset_27c_mt`` and ``trim.offset_mt`` over six samples.
   * - M4
     - A fully-on nfet_g5v0d10v5 gives negative thermal noise in .noise.
     - Minor
     - Code switches in both DACs are PMOS; the offset DAC, which feeds the
       preamplifier summing node, has no NMOS switch at all.
     - ``noise.nt_per_rthz`` prints a finite value.
   * - C1
     - A CLK duty that moves after trim turns the chopped offset at S2 into
       DC offset, 25.6 mT x 2 x the duty change for the plan's worst raw
       offset; no tolerance was stated.
     - Serious
     - The CLK port states 50% duty that moves at most 0.25% after trim.
       The schematic's raw chopped offset moves the trimmed offset by up to
       0.28 mT per 1% of duty over the samples, so 0.25% leaves the trim
       step's half-code residual room within 0.25 mT.
     - ``trim.offset_duty_mt``: after the trim at 50%, the zero-field
       reading is repeated at 50.25% (at most 0.25 mT), six samples.
   * - C2
     - Sensitivity follows IBIAS, and the port set no drift limit; a
       reference falling 5.7% from 27 to 125 C ends at 9.4 mV/mT.
     - Serious
     - The IBIAS port states a drift of at most 0.5% over supply and
       temperature, which fits the 0.9% left in the sensitivity budget.
     - ``trim.sens_ibias_mv_per_mt``: the trimmed sensitivity is read at
       the corner with IBIAS 0.5% low and 0.5% high, six samples.
   * - R6
     - Raising the preamplifier gain for a lower plate current through R2
       moves the offset DAC's step, and through R1 alone it raises the
       OTA's and preamplifier's offsets at the field.
     - Serious
     - The gain rose from 44 to 51 through R1 (one unit beside six in
       series), and the OTA and preamplifier input pairs grew to 4200 um2.
     - ``offset.untrimmed_mt`` and the offset DAC's ``ofsdac.step_mt`` at
       every corner.
   * - R7
     - The offset DAC's first unit (about 10% sigma) leaves a 3 sigma gap of
       3.4 steps at the 31/32 carry, up to 0.6 mT after trim.
     - Serious
     - Both DACs resized for a DNL within 0.3 LSB at 3 sigma.
     - ``ofsdac.dnl_lsb`` and ``biasdac.dnl_lsb`` over 30 samples at every
       corner, 3 sigma, and their monotonic rows.
   * - R8
     - The untrimmed offset was 2.1 mT sigma at 2.0 mA and 1.9 mT at
       1.7 mA, so three sigma overran two thirds of the offset DAC's
       smallest range.
     - Serious
     - The offset bench splits the offset into the OTA, array, preamplifier
       and filter shares. The OTA's loads and the filter amplifier's
       matching devices grew to four times their area.
     - ``offset.untrimmed_mt`` within 5.6 mT at 3 sigma over 30 samples at
       every corner; the shares are printed beside it.
   * - R9
     - A DC array figure does not see the drawing, and rail drop is not
       extracted.
     - Serious
     - The array row holds 3 sigma within 8 mV, the channel's edge rows run
       on the extracted array, and the layout script prints its largest
       rail-drop difference between stages.
     - ``array.offset_mv`` in the array's own configuration; the rail-drop
       figure of ``make layout`` (at most 0.3 mV).
   * - R10
     - Magic's finger-per-device netlist would make every channel transient
       four times slower.
     - Serious
     - The array is signed off on its own extraction with the fingers of
       each device merged and every capacitor kept.
     - LVS of the merged netlist in the array's configuration; CI's run
       time in the README.
   * - R11
     - The driver and level buffer benches loaded their lines with copies of
       the pair devices, so the drawn array's bus capacitance was never
       seen.
     - Serious
     - Both benches instantiate the array with the plate and the bias chain.
     - The chopper edge, crossing, skew and level buffer rows on the
       extracted array.
   * - R12
     - The start-up row passed a channel that never started, because a
       loop that stays off leaves OUT at VREF.
     - Serious
     - The deck finds the held-phase operating point after the ramp, and
       the figure fails unless OUT and the plate current end within 1 mT
       and 2% of it. IBIAS ramps with the supply.
     - ``startup.settle_us`` at every corner; a unit test in which a record
       flat at VREF fails.
   * - R13
     - The duty row tried only 50.25%.
     - Minor
     - The trim bench reads the trimmed offset at 49.75% and at 50.25%.
     - ``trim.offset_duty_mt``, both values, six samples at every corner.
   * - R14
     - Driver rows used levels that are not the channel's, and benches ran
       with 1 ns CLK edges, VREF through 50 ohm, the loop at code 16 only,
       and func read before settling at slow.
     - Serious
     - Channel benches use 5 ns CLK edges and VREF through 100 ohm, the
       driver bench runs at 1 and 5 ns, the loop bench runs at codes 0, 16
       and 31 with the top level's wire loads, and func reads each field
       from 6 us after it was set.
     - The driver, level, loop and function rows at every corner.
   * - R15
     - One small replica device sets every stack's margin.
     - Serious
     - The replicas were scaled in W and L at the same W/L.
     - ``stack.margin_mv`` at code 31 in each held phase, 30 samples at
       every corner, 3 sigma at or above zero.
   * - R16
     - The vpcas buffer's tail sat in triode at slow_cold.
     - Minor
     - The buffer's bias current density was lowered.
     - ``levels.shift_mv`` and ``levelbuf.pm_deg`` at every corner, and the
       crossings run.
   * - R17
     - The loop compensation sat inside the core to be drawn.
     - Serious
     - The Miller capacitor and its nulling resistor form the loopcomp
       cell, instanced in the top level and in the benches that instance
       the array alone. The planted fault patches loopcomp.
     - ``loop.pm_deg`` on the extracted array, and the fault check.
   * - R18
     - The headroom figure counted the bench reference's drift as lost
       headroom.
     - Serious
     - The headroom bench holds IBIAS stiff, and the plate current fell to
       1.7 mA.
     - ``headroom.margin_mv`` at every corner on the extracted array.
   * - M8
     - The IBIAS pin read within 4 mV of its stated range, which mismatch
       crosses.
     - Minor
     - The stated range widens to 1.82 to 2.33 V, which holds the 30
       samples of each corner (1.950 to 2.321 V) and the crossing at ff,
       3.0 V and 125 C (1.828 V).
     - ``offset.ibias_v`` over 30 samples at every corner, and in the
       crossings run.
   * - R19
     - The trim clamped both codes without a word and tried only the
       neighbouring offset code, so it passed parts that it could not trim.
       On the unit tests' ideal channel a good part whose +20 mT reading
       clips at 3.25 V read 80.06 mV/mT and left with bias code 0, a part
       with 150 mV of offset left with offset code 0 and 5.08 mT, and a
       14 mV/mT part with -400 mV left at 11.76 mV/mT and -25.8 mT.
     - Serious
     - The trim refuses a part whose code falls outside 0 to 31 or 0 to 63
       before clamping, whose gain reading lies outside 5 to 20 mV/mT, or
       whose sensitivity, read once more at the final codes, misses 9.7 to
       10.3 mV/mT or whose offset read there lies beyond 0.25 mT at
       10 mV/mT (R31). The trim bench then prints accepted = 0 and
       measures the part at its clamped codes, so the other trim rows still
       judge their figures.
     - ``trim.accepted`` (trim_accepted) over six samples at every corner;
       unit tests in which the clipped gain reading, the 150 mV offset and
       the 14 mV/mT part with -400 mV each fail beside the garbled reading,
       each limit tried just inside and just outside, and the bench on a
       refused part.
   * - R20
     - The model took its Hall gain and plate current from a held run of
       the whole channel and its switching loss from a chopped run of it,
       so their product was the channel's own chopped slope at S2, and a
       fault ahead of the preamplifier moved the model with the
       transistors. With bias bits 3 and 4 exchanged in the top level (the
       plate current of code 8 at code 16), the model bench of commit
       d7e9760 at tt read 9.373 mV/mT on func and 9.335 mV/mT on the
       model, an error of -0.40% that met the 2% row (schematic blocks with
       the array extracted, on a patched copy).
     - Serious
     - Every parameter comes from runs of its own blocks. A plate deck
       wires the bias generator, bias DAC, chopper driver, stage array, OTA
       and loop compensation on the plate as the top level does, and gives
       the plate current, its code step, the Hall gain, the offset at S2
       and the switching loss from two chopped runs of 1.5 us. The
       preamplifier stays on S2 as its load, because with S2 unloaded the
       switching loss read 1.65% at tt against 1.90% with it and 1.88% in
       the channel's own chopped run (copies of the plate deck outside CI,
       schematic blocks with the array extracted). The section bench
       gives the gain, offset step, f0 and Q, and its DC transfer with the
       plate's sets the cubic term. The bench refuses a parameter deck that
       includes the top level. Only the ripple's amplitude is still scaled
       on the whole channel, on the func run's OUT, because the channel's
       own S2 ripple through the section gives about half of its ripple at
       OUT. The ripple has no mean and leaves the sensitivity alone.
     - ``model.sens_error_pct`` (model_agreement) at every corner, which
       read -0.42, -0.36, -0.39 and -0.47% at tt, slow, slow_cold and fast
       (commit d4f8b7a, one bench run a corner outside CI, schematic blocks
       with the array extracted), and
       the planted fault ``tests/faults/bias_bits_swapped.patch``, which
       fails model_agreement (8.01% at tt on a patched copy of commit
       d4f8b7a). Unit tests hold each parameter to a known answer, the
       composed cubic in both signs, the decks' block wiring against the
       top level, and a deck that includes the top level.
   * - R21
     - The plate current dip had two parts that no row saw. Every edge's
       line charge landed on the shared on and off levels (vpcas kicked
       58 mV, the centre stage fell 8.3%), and the line turning on drew its
       channel charge from the stage source nodes 3 ns before its partner
       returned it.
     - Serious
     - The driver's lines now ramp from switched current sources and are
       caught and held by source followers at their levels, so the line
       charge goes to the rails. The followers' gates sit on nodes of their
       own (vfp and vcn from the level buffers, whose loops close through
       replicas on the quiet vpcas and vncas, and diode replicas decoupled
       to vpoff and vnoff), so no line touches a level. The turn-on is a
       linear ramp of 3 to 5 ns (10 to 90%), and the turn-off ramp starts
       once it has ended. Charge compensation on the source nodes, damped
       source nodes, staggered pairs and a hold-switch form of the ramp
       driver were tried and not kept (design notes 1.20 to 1.25).
     - ``chop.dip_pct``, ``chopdrv`` edge, crossing and skew rows at every
       corner and at the four crossings; ``levels.kick_mv`` and
       ``levels.off_kick_mv`` (peak level deviation from its held value);
       ``levelbuf.step_mv`` under a 1 pC, 3 ns load step.
   * - R22
     - The start-up figure stopped with "window outside the record" on a
       record that starts at 1.25 ps.
     - Minor
     - Windows are placed from the record's first sample, with a
       tolerance of one time step.
     - ``startup.settle_us`` at every corner; unit tests with a record
       starting at 1.25 ps and with a window more than one step before it.
   * - R25
     - The trim missed three rows in one mismatch draw (sample 4): its
       chopped offset reads 9.2 to 10.9 mT where the held phases average
       2.2 mT. In every edge both pair devices conduct and the stronger
       one takes more of the stage current twice a period, so 5 mV on one
       pair device moved the chopped offset 3.5 mT at tt, about 3.2 mT
       sigma from the kit's threshold mismatch, which no held-phase bench
       sees.
     - Serious
     - Partly mended. The turn-off delay charges through long switches
       and poly resistors beside a 5 uA source (design note 1.31), which
       puts the rectified sigma at 1.82 to 3.06 mT over the corners against
       2.74 to 3.72 mT, and three recorded attempts on faster handovers
       raised the plate current dip past its row (design note 1.28). The
       1.0 mT sigma target and chopped_offset_spread stay in the pending
       list.
     - ``trim.offset_untrimmed_mt`` under chopped_offset_spread (3 sigma
       within 8.2 mT over six samples at every corner), offset_27c,
       offset_temperature and offset_duty; ``make sensitivity`` and
       ``make spread`` outside CI.
   * - R30
     - Over 16 draws the trimmed offset read -1.65 mT at slow, as the
       rectified offset followed the delay's VDD-tracking threshold and the
       pairs' gm/I.
     - Minor
     - Turn-off delay through long switches, poly and a 5 uA source
       (design note 1.31).
     - ``drift.offset_mt`` over 16 draws at three corners, ``make drift``.
   * - R31
     - The trim refused slow sample 15 of make drift (-0.17 mT), whose
       offset lay beyond half the nominal step.
     - Minor
     - The final offset is judged against offset_27c's 0.25 mT at
       10 mV/mT (design note 1.33).
     - ``trim.accepted``; unit tests at the limit.
   * - R26
     - The NMOS lines sit 21 to 34 mV below vncas, because their ceilings
       and the replica run at 1.7 and 2.3 uA/um, and the crossing row
       measured from the line's settled level, so it read 5.8 mV where the
       crossing lay 25 mV below vncas.
     - Minor
     - The replica runs at the ceilings' density and finger width, the
       comments give the simulated ramp currents, and the crossings are
       measured from vpcas and vncas. Ramp references drawn at the copies'
       unit width raised the dip and were not kept (design note 1.29).
     - ``chopdrv.cross_p_mv`` and ``chopdrv.cross_n_mv``, and the held
       level of each line against its on level printed by the driver bench.
   * - R27
     - off_level_kick read vpoff and vnoff, while the off lines follow the
       gates vcp and vfn, which moved up to 17.5 mV at fast where vpoff and
       vnoff moved 3 mV.
     - Minor
     - The row reads vcp and vfn beside vpoff and vnoff.
     - ``levels.off_kick_mv`` at every corner.
   * - R28
     - At slow_cold the off PMOS lines' gate replica sat at 0.121 V, 13 mV
       out of saturation, and the off line 45 mV above vpoff.
     - Minor
     - The PMOS ceilings and their replica sit in wells on their own
       sources (design note 1.27).
     - ``saturation.margin_mv``, the smallest saturation margin of every
       bias, level buffer and driver device that carries bias current, in
       each held phase at every corner.
   * - R29
     - level_buffer_step loaded vpcas and vncas with 1 pC, a charge that now
       goes to the rails, plate_current_dip ran without mismatch while two
       samples at fast read 4.80 and 4.86%, and the results table showed the
       first sample of each printed row.
     - Minor
     - The step loads vfp and vcn with the follower gates' 50 fC in 3 ns,
       the dip row takes the ripple row's six samples at every corner, and
       printed rows show their range.
     - ``levelbuf.step_mv``, ``chop.dip_pct`` over six samples at every
       corner, and the results table.
   * - R24
     - The array's locked row ran its 30 samples at tt alone, while its
       reason speaks of the fast corner.
     - Minor
     - The locked row now names the four corners.
     - ``array.offset_mv`` over 30 samples at tt, slow, slow_cold and fast
       in the array's configuration.
   * - R23
     - The datasheet stated that the chopper pairs of stages 1 and 5 (2 and
       4) are mirrored, so that the strip lines of a chopped pair carry equal
       wiring capacitance and gate charge. Only the pair islands are placed
       mirrored, not their columns, tracks and gate buses. The merged
       extraction (make extracted at commit 7080e8e) reads cn1 to b5 14.9 fF against cn5 to b1 6.7 fF, cp1 to
       t5 18.0 fF against cp5 to t1 26.3 fF, and pa to vpcas 12.0 fF against
       pb to vpcas 0.2 fF. The third reading estimated the effect at about
       0.9 fC an edge (about 0.01 mT), and the channel's rows already run on
       this extraction.
     - Minor
     - The array is not redrawn. The datasheet's layout section states what
       is drawn and lists the extracted totals of the strip and gate lines.
       ``make extracted`` prints the total capacitance of every mirrored
       pair of nets and the largest difference, 15.02 fF (sn1 against sn5)
       for the array as drawn at commit 7080e8e, and stops on a missing
       file or net or an unread line.
     - ``make extracted`` (``layout/stages.py --coupling``); unit tests of
       the totals against a known netlist, the largest difference in either
       order and sign, continuation lines and dot-cards, and a missing file,
       a missing net and garbled lines.
