.. ----------------------------------------------------------------------------
.. design_review.rst : findings against the plan and their coverage
.. ----------------------------------------------------------------------------

=====================
RIESH design review
=====================

1. Findings
===========

The plan was worked through at the worst corner with real loads before any
circuit was drawn, and later by a second reading of the plan. The table
below holds each finding that was shown with a failing case, its severity,
the fix taken, and the bench or run that covers it. Figure names are those
that ``signoff`` prints (bench.figure).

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
     - Every trim reading is a chopped transient averaged over eight whole
       periods after 5 us of settling.
     - ``trim.sens_mv_per_mt``; the model's own switching-loss parameter
       is listed as not built.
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
