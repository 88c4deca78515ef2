.. ----------------------------------------------------------------------------
.. datasheet.rst : RIESH five-strip Hall front end datasheet
.. ----------------------------------------------------------------------------
.. The regions between generated markers are written by doc/results.py from
.. the sign-off runs, and the curves of section 6 are drawn by doc/plots.py.

=========================================
RIESH five-strip Hall front end datasheet
=========================================

1. Description
==============

RIESH is a horizontal Hall front end for inverter-current sensing, built as a
hard macro on SKY130 at 3.3 V. A Hall plate of five strips is biased by
distributed current sources, one PMOS source and one NMOS sink per strip, as
in Horizontal Hall Effect Sensor with High Maximum Absolute Sensitivity
(sections I-C and II). A folded-cascode OTA drives the five NMOS gates and so
holds sensing contact S1 at VREF. The outer four output stages are chopped in
pairs (1 with 5, 2 with 4) around the unswitched centre stage at 4 MHz, which
moves their mismatch and flicker noise to the chopping frequency without
modulating the Hall signal. The Hall voltage at S2 passes through a
preamplifier of gain 51 and a unity-gain Sallen-Key low-pass to OUT.

After a production trim at 27 C and 3.3 V the output is VREF + 10 mV/mT with
at least 200 kHz of bandwidth, over 3.0 to 3.6 V and -40 to 125 C. A 5-bit
bias DAC sets the plate current and a 6-bit offset DAC trims the output
offset. At the default codes the model bench of the make test run of commit
3510018 (array extracted, other blocks schematic) reads a plate current of
1.715 to 1.741 mA and a preamplifier gain of 50.92 to 51.03 over the four
corners (section 9). Only nfet_g5v0d10v5, pfet_g5v0d10v5,
res_high_po and cap_mim_m3_1 are used. The output-stage array is drawn and
signed off on its extraction, and the other blocks are signed off as
schematics with junction areas and estimated wire loads. The plate is a bench
model, so its contacts are pins of the macro.

Each chopper gate line ramps from a switched current source and is caught
by a source follower at its on or off level, which then holds it there for
the rest of the phase. The followers' gates come from the level buffers and
from diode replicas, whose loops close on the quiet levels, so a follower's
level tracks vpcas, vncas, vpoff or vnoff without carrying the line's charge.
The line turning on ramps at the CLK edge and its partner ramps off one delay
later, so the current is steered make-before-break. The ramp draws the pair
devices' channel charge at a steady rate, which keeps the plate current's
fall through an edge below 5%, and the line charge goes to the supply rails,
so no gate line moves the quiet levels vpcas and vncas that bias the centre
cascodes and the bias DAC's replica. The followers hold their lines with the
ramp current flowing: the driver draws 0.58 to 0.60 mA over the four corners
(driver bench, make test run of commit 3510018, array extracted, other
blocks schematic).

A high level on PD powers the macro down. The bias generator's input mirror
is turned off, so IBIAS flows to VSS and every copy of it stops. The PMOS
stage sources and the OTA's output are pulled to the rails that turn the
stages off, the chopper lines are parked with their pair devices off, and
the preamplifier and the filter amplifier lose their bias and their output
stages, so OUT falls to VREF through its load. The supply current in
power-down and the wake-up time after PD falls are rows of section 5
(powerdown_current and wakeup). CLK may be held at either level in
power-down and may start with the release.

2. Block diagram
================

The signal and bias paths are drawn below.

::

    IBIAS --> biasgen --+--> ib_* (10 uA to each block, the driver's ramps included)
                        +--> levelbuf x2 --> vpcas vncas      (quiet on levels: centre cascodes and
                        |         |                            the bias DAC's replica; no gate line)
                        |         +--------> vfp vcn          (gates of the driver's on followers,
                        |                                      loops closed by replicas on vpcas vncas)
                        +--> diodes ------> vpoff vnoff       (off levels: gates of the off followers
                                                               through diode replicas, no line charge)
    BIAS[4:0] --> biasdac --> vpsrc (PMOS source gates)
    PD --> biasgen, levelbuf, chopdrv, ota, preamp, filteramp (every current off)
    CLK --> chopdrv --> pa pb (PMOS pairs)  na nb (NMOS pairs)
               each line ramps from a switched current source and is caught by a source
               follower at its on or off level, so the line charge goes to the rails

               +------ stages (drawn): 5 PMOS sources, 4 chopped pairs, centre cascode ---+
    VREF --> ota(-)          T1..T5                                                       |
      S1 --> ota(+)   hall_plate (bench model)   S2 --> preamp --> sallenkey --> OUT      |
    ota out = ng --+--       B1..B5                 fb <-- gainnet, ofsdac <-- OFS[5:0]    |
                   |   +------ stages (drawn): 5 NMOS sinks, 4 chopped pairs, centre cascode -+
                   +-- loopcomp (Miller capacitor and nulling resistor, ng to B3)

3. Pins
=======

The macro's pins are listed in the following table. CLK high is chopper
phase A, in which each output stage feeds its own strip, and CLK held high or
low holds the choppers in phase A or B.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - VREF
     - input
     - mid-rail reference (VDD/2) that S1 is held at and OUT is referred to
   * - IBIAS
     - input
     - 10 uA sourced into the pin by the chip's reference
   * - CLK
     - input
     - 4 MHz chopping clock, 3.3 V CMOS
   * - PD
     - input
     - power-down, 3.3 V CMOS, high for power-down
   * - BIAS[4:0]
     - input
     - plate current trim, static, default 16
   * - OFS[5:0]
     - input
     - offset trim, static, offset-binary with 32 as zero
   * - T1..T5
     - output
     - top strip contacts, driven by the PMOS sources
   * - B1..B5
     - output
     - bottom strip contacts, driven by the NMOS sinks
   * - S1
     - input
     - sensing contact held at VREF by the OTA
   * - S2
     - input
     - sensing contact that carries VREF plus the Hall voltage
   * - OUT
     - output
     - VREF + 10 mV/mT after trim

.. ibias pin: generated by doc/results.py

The IBIAS pin sits at 1.950 to 2.321 V over 30 mismatch samples of the offset bench at each of tt, slow, slow_cold and fast (make test run of commit 3510018, array extracted, other blocks schematic).

.. end of ibias pin

4. Operating conditions
=======================

The macro is specified over the conditions in the following table. The rows
of section 5 are judged at the four sign-off corners listed after it, which
lie at the ends of these ranges, and the shortest bench of each block was
also run at the crossings of the ranges that the corners do not hold
(section 10 and the crossings table). A stretch row (the noise estimate) is
printed and is not met.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 8 34

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
     - Note
   * - Supply VDD
     - 3.0
     - 3.3
     - 3.6
     - V
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
     - trim at 27 C and 3.3 V
   * - VREF
     - 1.5
     - 1.65
     - 1.8
     - V
     - VDD/2, source resistance at most 100 ohm
   * - IBIAS
     -
     - 10
     -
     - uA
     - drift at most 0.5% over supply and temperature from its 27 C, 3.3 V value
   * - CLK frequency
     -
     - 4
     -
     - MHz
     - 50% duty that moves at most 0.25% after trim
   * - CLK edges (10 to 90%)
     -
     -
     - 4
     - ns
     - every bench ramps 5 ns from rail to rail; the driver bench also 1 ns
   * - Field
     - -20
     -
     - 20
     - mT
     - range of the nonlinearity row
   * - OUT load
     -
     -
     -
     -
     - 10 pF in parallel with 50 kohm to VREF

The sign-off corners are listed below. Each mismatch sample is trimmed at
27 C and 3.3 V with its own corner's process, then measured at the corner's
supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 18 28

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
     - VREF (V)
   * - tt
     - tt
     - 3.3
     - 27
     - typical
     - 1.65
   * - slow
     - ss
     - 3.0
     - 125
     - high
     - 1.5
   * - slow_cold
     - ss
     - 3.0
     - -40
     - high
     - 1.5
   * - fast
     - ff
     - 3.6
     - -40
     - low
     - 1.8

5. Electrical characteristics
=============================

.. run: generated by doc/results.py

The figures come from the ``make test`` run of commit 3510018, which signs off ``signoff/riesh.toml`` and ``signoff/stages.toml``.

.. end of run

In the channel's configuration the array is simulated on its own extraction
(Magic's netlist with each device's fingers merged and every capacitor kept)
and every other block on its schematic. ``signoff`` labels such rows
"schematic" because most of the netlist is, so the View column names the
extracted array beside the schematic blocks. The rows model_agreement,
model_bandwidth, model_settling, model_ripple and model_nonlinearity come
from the real-number model (section 9), whose parameters the model bench
takes from transistor block runs at the same corner. Min and max are taken over the corners and the mismatch samples that the
run lists for each row, and typical is the value at tt, or the mean over the
tt samples where the row has them. Rows judged at 3 sigma list the mean less
and plus three sigma at each corner, so their min and max are those bounds.
A stretch row is printed and gates nothing. Every row of the specification,
of the project's configuration and of the array's configuration is listed
in the following table.

.. characteristics: generated by doc/results.py

.. list-table::
   :header-rows: 1
   :widths: 12 26 10 7 7 7 6 10 8 12

   * - Row
     - Condition
     - Limit
     - Min
     - Typical
     - Max
     - Unit
     - Status
     - Run
     - View
   * - ``function_typical``
     - untrimmed channel at default codes, choppers running
     - at least 9.0, at most 11.0
     - 10.22
     - 10.22
     - 10.22
     - mV/mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``function``
     - untrimmed channel at default codes, choppers running
     - at least 8.8, at most 11.8
     - 9.994
     - 10.22
     - 10.34
     - mV/mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``sensitivity``
     - trimmed at 27 C and 3.3 V, measured at the corner's supply and temperature
     - at least 9.7, at most 10.3
     - 9.815
     - 10
     - 10.15
     - mV/mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``sensitivity_untrimmed``
     - printed: untrimmed spread at default codes
     - printed
     - 9.919
     - 10.23
     - 10.56
     - mV/mT
     - stretch, printed
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``offset_27c``
     - residual offset after trim, at 27 C
     - at least -0.25, at most 0.25
     - -0.147
     - -0.03
     - 0.163
     - mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``offset_temperature``
     - residual offset after trim, at the corner's supply and temperature
     - at least -1.5, at most 1.5
     - -0.5437
     - -0.03013
     - 0.6262
     - mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``offset_untrimmed``
     - printed: pre-trim offset at default codes
     - printed
     - -1.994
     - 1.467
     - 4.295
     - mT
     - stretch, printed
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``bandwidth``
     - -3 dB from .ac with the choppers held in each phase
     - at least 200
     - 231.5
     - 312.9
     - 422.3
     - kHz
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``settling``
     - to 1% of a 10 mT step, output averaged over one chopping period
     - at most 6
     - 2.825
     - 3.763
     - 5.1
     - us
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``ripple``
     - chopping ripple peak-to-peak, referred to the field
     - at most 0.5
     - 0.06499
     - 0.08522
     - 0.1098
     - mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``nonlinearity``
     - of full scale over +-20 mT, DC sweep averaged over both chopper phases
     - at most 0.5
     - 0.0001688
     - 0.0001688
     - 0.001747
     - %
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``supply_current``
     - plate included, choppers running
     - at most 6.5
     - 3.411
     - 3.411
     - 3.411
     - mA
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``noise``
     - input-referred at 100 kHz, an estimate from unchopped .noise
     - at most 80
     - 130.7
     - 157.1
     - 201.3
     - nT/rtHz
     - stretch, printed
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``bias_loop_pm``
     - OTA, output stages and plate, choppers held in each phase
     - at least 50
     - 58.4
     - 63.68
     - 68.58
     - deg
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``preamp_pm``
     - preamplifier loaded by its Sallen-Key filter
     - at least 55
     - 75.28
     - 77.72
     - 80.03
     - deg
     - met
     - riesh, 3510018
     - schematic
   * - ``filter_pm``
     - Sallen-Key amplifier with its output load
     - at least 50
     - 76.03
     - 77.35
     - 81.53
     - deg
     - met
     - riesh, 3510018
     - schematic
   * - ``startup``
     - from the supply ramp to the averaged output settled within 1 mT
     - at most 20
     - 10.19
     - 11.43
     - 12.43
     - us
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``headroom``
     - supply margin at code 31, choppers running, before plate current or Hall gain at S2 falls 1%
     - at least 0
     - 34.65
     - no fall within 300
     - no fall within 300
     - mV
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``model_agreement``
     - model sensitivity against the transistors at the same corner
     - at least -2, at most 2
     - -0.4689
     - -0.4229
     - -0.3638
     - %
     - met
     - riesh, 3510018
     - model, from block runs with the array extracted, other blocks schematic
   * - ``plate_current_dip``
     - worst fall of the plate current through a chopper edge
     - at most 5
     - 4.142
     - 4.62
     - 4.879
     - %
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``s1_excursion``
     - peak excursion of S1 from VREF through the chopper edges
     - at most 10
     - 3.766
     - 5.643
     - 6.289
     - mV
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``level_shift``
     - vpcas and vncas between held and running CLK at bias code 31
     - at most 10
     - 0
     - 0.001
     - 0.001
     - mV
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``level_kick``
     - peak deviation of each on level (vpcas, vncas and the follower gate lines vfp, vcn) from its held value while CLK runs, bias code 31
     - at most 10
     - 1.495
     - 4.2
     - 4.278
     - mV
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``off_level_kick``
     - peak deviation of vpoff, vnoff and the off followers' gates vcp and vfn from their held values while CLK runs, bias code 31; the off levels only set how far the off pair devices sit below threshold, so they allow twice the on levels' deviation
     - at most 20
     - 2.498
     - 17.7
     - 18.29
     - mV
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``level_buffer_step``
     - printed: peak deviation of each follower gate line (vfp, vcn) under a 50 fC, 3 ns load step, the follower gates' charge through an edge
     - printed
     - 4.308
     - 4.792
     - 5.354
     - mV
     - stretch, printed
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``level_buffer_pm``
     - vpcas and vncas buffers with their decoupling and gate loads
     - at least 50
     - 54.14
     - 58.71
     - 64.07
     - deg
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``offset_duty``
     - residual offset at 27 C with CLK duty moved from 50 to 49.75 and 50.25% after trim
     - at least -0.25, at most 0.25
     - -0.176
     - -0.02833
     - 0.182
     - mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``trim_accepted``
     - the trim accepts the part: codes within their ranges, a gain reading within 5 to 20 mV/mT, and at the final codes a gain within 9.7 to 10.3 mV/mT and an offset within 0.25 mT at 10 mV/mT
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``trim_reading``
     - trim reading (filter input's average plus the buffer's offset, after 1.5 us) less OUT's own average after 7 us, trimmed, zero field, at the corner
     - at least -0.1, at most 0.1
     - -0.002
     -
     - 0.013
     - mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``sensitivity_ibias``
     - trimmed sensitivity at the corner with IBIAS 0.5% low and 0.5% high
     - at least 9.7, at most 10.3
     - 9.77
     - 10
     - 10.2
     - mV/mT
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``stack_margin``
     - smallest drain-source voltage above saturation of the stack devices at code 31, each held phase
     - at least 0
     - 137.3
     - 206.3
     - 230.3
     - mV
     - met, 3 sigma worst 137.2738
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``saturation_margin``
     - smallest drain-source voltage above saturation of the bias generator, level buffer and driver devices that carry bias current, code 31, each held phase
     - at least 0
     - 53.18
     - 91.96
     - 112.4
     - mV
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``chopper_edge_fast``
     - fastest 10-90% chopper gate edge, driver with its pair-gate load
     - at least 3
     - 3.18
     - 3.719
     - 4.53
     - ns
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``chopper_edge_slow``
     - slowest 10-90% chopper gate edge
     - at most 5
     - 3.548
     - 4.055
     - 4.915
     - ns
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``chopper_crossing_p``
     - distance of the pa/pb crossing from vpcas, make-before-break
     - at most 100
     - 17.63
     - 45.74
     - 64.34
     - mV
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``chopper_crossing_n``
     - distance of the na/nb crossing from vncas, make-before-break
     - at most 100
     - 2.81
     - 18.34
     - 40.45
     - mV
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``chopper_skew``
     - PMOS to NMOS skew of one CLK edge
     - at most 1
     - 0.133
     - 0.245
     - 0.245
     - ns
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``offset_spread``
     - untrimmed offset at default codes, both held phases averaged, within two thirds of the offset DAC's smallest range
     - at least -5.6, at most 5.6
     - -4.955
     - 0.02738
     - 4.999
     - mT
     - met, 3 sigma worst 4.999467
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``chopped_offset_spread``
     - untrimmed offset at default codes with the choppers running, within the offset DAC's smallest range less half a step
     - at least -8.2, at most 8.2
     - -4.218
     - 1.467
     - 8.299
     - mT
     - pending, 3 sigma worst 8.298851
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``powerdown_current``
     - VDD pin current with PD high, CLK held low and held high, 9.5 us after PD rises, IBIAS reference excluded
     - at most 2
     - 0.3486
     - 0.4234
     - 0.5772
     - uA
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``wakeup``
     - from the PD release, with CLK held low and held high until it, to OUT within 1 mT and the plate current within 2% of the operating point
     - at most 20
     - 10.32
     - 10.51
     - 11.05
     - us
     - met
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``powerdown_output``
     - printed: OUT less VREF with PD high, through its 50 kohm load
     - printed
     - -0.7438
     - -0.2588
     - -0.09468
     - mV
     - stretch, printed
     - riesh, 3510018
     - array extracted, other blocks schematic
   * - ``model_bandwidth``
     - -3 dB of the model's response, from its own runs in Icarus
     - at least 200
     - 234
     - 315.9
     - 425.9
     - kHz
     - met
     - riesh, 3510018
     - model, from block runs with the array extracted, other blocks schematic
   * - ``model_settling``
     - the model's settling to 1% of a 10 mT step, one-period average
     - at most 6
     - 2.65
     - 3.55
     - 4.763
     - us
     - met
     - riesh, 3510018
     - model, from block runs with the array extracted, other blocks schematic
   * - ``model_ripple``
     - the model's chopping ripple peak-to-peak, referred to the field
     - at most 0.5
     - 0.06318
     - 0.07784
     - 0.07806
     - mT
     - met
     - riesh, 3510018
     - model, from block runs with the array extracted, other blocks schematic
   * - ``model_nonlinearity``
     - the model's nonlinearity over +-20 mT
     - at most 0.5
     - 3.808e-05
     - 7.031e-05
     - 0.0002024
     - %
     - met
     - riesh, 3510018
     - model, from block runs with the array extracted, other blocks schematic
   * - ``filter_q``
     - Q of the second-order section fitted to the S2-to-OUT response, the model's f0 and Q
     - at least 0.6, at most 0.9
     - 0.7192
     - 0.7337
     - 0.7404
     - 1
     - met
     - riesh, 3510018
     - schematic
   * - ``ofsdac_dnl``
     - signed worst DNL of the offset DAC at the preamplifier output, codes 0 to 63
     - at least -0.3, at most 0.3
     - -0.2663
     - -0.007865
     - 0.2473
     - LSB
     - met, 3 sigma worst -0.2662592
     - riesh, 3510018
     - schematic
   * - ``ofsdac_monotonic``
     - every step of the offset DAC rises, in every sample
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - met
     - riesh, 3510018
     - schematic
   * - ``ofsdac_step``
     - printed: mean offset step at OUT at 10 mV/mT
     - printed
     - 0.2594
     - 0.316
     - 0.3814
     - mT
     - stretch, printed
     - riesh, 3510018
     - schematic
   * - ``biasdac_dnl``
     - signed worst DNL of the stage current over bias codes 0 to 31
     - at least -0.3, at most 0.3
     - -0.185
     - -0.003153
     - 0.1774
     - LSB
     - met, 3 sigma worst -0.1850341
     - riesh, 3510018
     - schematic
   * - ``biasdac_monotonic``
     - every step of the stage current rises, in every sample
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - met
     - riesh, 3510018
     - schematic
   * - ``biasdac_step``
     - printed: mean bias step in percent of the stage current at code 16
     - printed
     - 0.9739
     - 0.9928
     - 1.013
     - %
     - stretch, printed
     - riesh, 3510018
     - schematic
   * - ``array_offset``
     - chopped offset at S2, half the S2 to S1 difference between the held phases, array on the plate model with S1 held at VREF
     - at least -8, at most 8
     - -5.816
     - 0.5274
     - 6.939
     - mV
     - met, 3 sigma worst 6.938666
     - stages, 3510018
     - extracted

.. end of characteristics

The noise row is an estimate from the unchopped .noise of phase A, because
ngspice has no periodic noise analysis. The rows offset_27c,
offset_temperature and trim_accepted hold on the run's six draws at each
corner; a draw whose chopped offset lies beyond the offset DAC's range
(chopped_offset_spread, an open item of section 10) is refused by the trim
and misses offset_27c.

6. Typical performance curves
=============================

The curves are drawn by ``doc/plots.py`` from the tables of the run named in
section 5, and each names that run and its view in its title.

6.1 Transfer curve
------------------

OUT is swept over the field with the choppers held in each phase, and the
nonlinearity row judges the average of the two phases against its straight
line.

.. figure:: transfer_tt.png

   Static transfer at tt in phase A, phase B and their average (left), and
   each curve's distance from its own straight line (right).

6.2 Frequency response
----------------------

The bandwidth row is the lower -3 dB frequency of the two held phases at
each corner.

.. figure:: ac_corners.png

   Field to OUT with the choppers held in phase A and in phase B, at every
   corner of the run.

6.3 Step response
-----------------

The settling row is read on the output averaged over one chopping period.

.. figure:: step_tt.png

   A 10 mT field step at 4 us at tt, with OUT and its one-period average.

6.4 Chopping ripple
-------------------

The ripple row is the peak-to-peak of the output less its running
one-period mean over the last eight chopping periods at zero field, referred
to the field at 10 mV/mT. The running mean takes the filter's slow settling
tail out of the figure and leaves the periodic part (design note 3.16).

.. figure:: ripple.png

   OUT less its running one-period mean over the last eight periods in the
   first mismatch sample at tt and in the sample with the largest ripple.

6.5 Trim
--------

Each mismatch sample gets its own codes at 27 C and 3.3 V. The codes follow
the untrimmed spread along the lines that the nominal steps of section 8
give.

.. figure:: trim_codes.png

   BIAS and OFS codes of every trimmed sample against its untrimmed
   sensitivity and offset at the corner.

.. figure:: trim_samples.png

   Trimmed sensitivity and residual offset of every sample at its corner,
   with the limits of the sensitivity and offset_temperature rows shaded.

6.6 Noise contributors
----------------------

The noise bench ranks the devices by their share at S2 at 100 kHz, at tt
and at the corner with the highest input-referred noise.

.. figure:: noise_contributors.png

   The largest noise contributors referred to S2, from the unchopped .noise
   of phase A.

6.7 Chopped offset
------------------

The pairs of the chopped stages rectify their threshold mismatch in every
chopper edge, because the device of lower threshold takes more of the stage
current while both conduct. This part of the offset is invisible in the held
phases, so it is measured on the chopped channel. The table below gives each
pair device's chopped offset per millivolt of gate offset and the rectified
sigma that the kit's threshold mismatch predicts (RIESH chopper pair offset
sensitivity, section 2, make sensitivity at commit aea44a7, no mismatch),
with the chopped untrimmed offset over 30 mismatch samples at tt (RIESH
chopped untrimmed offset spread, section 1, make spread at commit aea44a7).
Both are schematic runs of every block but the array, which is extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - PMOS stage 1 (mT/mV)
     - NMOS stage 1 (mT/mV)
     - PMOS stage 2 (mT/mV)
     - NMOS stage 2 (mT/mV)
     - Rectified sigma (mT)
   * - tt
     - 0.50
     - 0.52
     - 0.23
     - 0.24
     - 2.26
   * - slow
     - 0.68
     - 0.62
     - 0.30
     - 0.27
     - 2.84
   * - slow_cold
     - 0.67
     - 0.71
     - 0.30
     - 0.32
     - 3.06
   * - fast
     - 0.39
     - 0.42
     - 0.18
     - 0.20
     - 1.82

Over 30 samples at tt the chopped untrimmed offset has a mean of 0.08 mT
and a sigma of 2.83 mT, so its 3 sigma bounds about the mean are -8.41 and
8.57 mT, and the samples span -5.50 to 5.50 mT. Every sample ran.

The time that both pair devices conduct is set by the driver's turn-off
delay. Its capacitor charges through a long switch and a poly resistor with
a 5 uA source beside the resistor, which together hold the delay over the
supply, and the switch's share grows with temperature as the pair devices'
gm/I falls. On copies without mismatch a pair's rectified offset stays
between -3% and +13% of its value at 27 C and 3.3 V on the same process
(design note 1.31). The residual offset after the trim at 27 C is read over
16 mismatch draws at the three corners where that move is largest (RIESH
trimmed offset over many draws, section 1, make drift at commit b4b56dd,
readings at a relative tolerance of 1e-4). Its worst values are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Corner
     - Conditions
     - Worst residual (mT)
     - Limit (mT)
   * - slow
     - ss, 3.0 V, 125 C, high R and C
     - -0.503
     - 1.5
   * - slow_cold
     - ss, 3.0 V, -40 C, high R and C
     - 0.799
     - 1.5
   * - typical_cold
     - tt, 3.6 V, -40 C, typical R and C
     - 0.253
     - 1.5

The rectified part stays above its target of 1.0 mT sigma, and the chopped
untrimmed offset's 3 sigma bounds reach past the offset DAC's smallest range
less half a step (8.2 mT): -8.41 and 8.57 mT over the 30 samples at tt
above, and up to 8.30 mT at slow_cold over the six draws of the make test
run of section 5. A part in the tail of the spread therefore lies beyond the
offset DAC's range at any corner, and the trim refuses it (section 8), so it
misses offset_27c. Both are open items (section 10). In the make test run of
section 5 every draw's chopped offset lies within the offset DAC's range,
the trim accepts all six, and offset_27c, offset_temperature and
offset_duty are met at every corner on these six draws. The 30 samples of
make spread (-5.50 to 5.50 mT) and the 16 draws a corner of make drift
(-6.19 to 6.28 mT untrimmed) also lie within the range.

6.8 Wake-up
-----------

The start-up bench releases PD from the power-down operating point with CLK
held low and then held high, and starts the clock as PD falls. At tt in the
make test run of commit 3510018 (array extracted, other blocks schematic) the
plate current stays within 2% of its operating point from about 3 us after
the release, OUT stays at its upper rail from about 4 to 5.5 us and then settles,
and it enters the 1 mT band for good about 10.5 us after the release. The
two held CLK levels give curves that differ by less than a line width.

.. figure:: wakeup_tt.png

   One-period averages of OUT and of the plate current after PD falls at
   tt, for both held CLK levels, with the wakeup row's bands and its 20 us.

7. Layout
=========

The drawn core is the output-stage array (stages). It holds the five PMOS
sources and five NMOS sinks with their degeneration resistors, the four
chopper pairs of each side and the two centre cascodes. The PMOS half sits in
one n-well above the NMOS half, with T1 to T5 leaving the top edge and B1 to
B5 the bottom edge in strip order. The sources and sinks are interleaved in
rows ABCDE EDCBA, each row shifted by one stage, so that every stage's
centroid falls on the array's centre. The degeneration resistors are split
into four interleaved segments. The Miller capacitor and its nulling
resistor stay schematic in loopcomp.

The chopper pairs of each half sit in one row, stages 1 to 5 from left to
right with the centre cascode in the middle, and every pair island
alternates its drains between the two strips of its chopped pair. The
islands of stages 1 and 5 (2 and 4) are placed at mirrored positions about
the centre, but their routing is not mirrored. The source and drain columns
of each stage stand at equal distances either side of the centre, nearest
for stage 1 and farthest for stage 5, the tracks in each row run in stage
order, and every gate bus leaves at the left edge, with pa and na above
their pair rows and pb and nb below. Mirrored nets therefore carry unequal
wiring capacitance, and the two gate lines of a side unequal gate charge.

The total capacitance of the strip and gate lines is listed below, with the
largest difference between any two mirrored nets. The figures come from
Magic's extraction of the array as drawn at commit 7080e8e, merged and read
by ``make extracted``, whose last step prints every mirrored pair. The
channel's rows in section 5 are simulated on this extraction, so they
include these differences.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - Total (fF)
     - Mirror
     - Total (fF)
     - Difference (fF)
   * - t1
     - 99.20
     - t5
     - 94.98
     - 4.22
   * - t2
     - 99.12
     - t4
     - 99.12
     - 0.00
   * - b1
     - 48.60
     - b5
     - 51.42
     - -2.82
   * - b2
     - 51.24
     - b4
     - 51.31
     - -0.07
   * - pa
     - 91.94
     - pb
     - 90.22
     - 1.72
   * - na
     - 51.25
     - nb
     - 47.20
     - 4.04
   * - sn1 (largest)
     - 240.09
     - sn5
     - 255.12
     - -15.02

The extraction holds capacitance only, so rail drop is never simulated. The
layout script computes the largest difference in rail drop between stages
from its own drawn rail widths and lengths, and stops with an error above
0.3 mV (0.1% of a stage's current). That figure is the project's own check.

.. figure:: stages_layout.png

   The drawn output-stage array, PMOS half above the NMOS half, drawn by
   ``layout/snapshot.py`` from the GDS that ``layout/stages.py`` writes.

The array's drawn checks in its own configuration are listed below.

.. layout checks: generated by doc/results.py

.. list-table::
   :header-rows: 1
   :widths: 30 50 10

   * - Check
     - Result
     - Status
   * - Drawn area
     - 44,493 um2
     -
   * - Design rules (KLayout deck and Magic)
     - no violation
     - pass
   * - Layout against schematic
     - 38 devices and 20 ports match
     - pass
   * - Extraction, capacitance only
     - 8116 fF and 0 resistors of wiring
     - pass
   * - Planted layout fault
     - caught by lvs:stages
     - pass

.. end of layout checks

8. Trim procedure
=================

The trim runs once at 27 C and 3.3 V. A reading is OUT averaged over whole
chopping periods at a given field and pair of codes, and a reading that is
not a finite voltage between the rails stops the trim. On a tester that is
OUT itself. The trim bench takes it from a shorter run, as the average of
the filter's input over four periods after 1.5 us plus the filter buffer's
offset, which equals OUT's average once the filter has settled; at the slow
corner each run also reads OUT itself after 7 us, and the trim_reading row
holds the two within 0.1 mT (design note 3.15). The steps are:

1. Offset at zero field. OUT is read at BIAS 16 and OFS 32, and OFS is
   lowered by the offset divided by the nominal step of 3.1 mV, rounded and
   clamped to 0 to 63.
2. Gain at +20 mT. OUT is read at zero field and at +20 mT with the new OFS
   code, and the sensitivity is their difference over 20 mT. Where OFS moved
   four codes or more, the two zero-field readings give the measured offset
   step, which must lie within half to twice the nominal step. BIAS is set so
   that the stage current scales the sensitivity to 10 mV/mT, rounded and
   clamped to 0 to 31.
3. Offset again. The new BIAS code moves the offset, so OUT is read at zero
   field once more and OFS is lowered by the new offset over the measured
   step.
4. Verification. OUT is read at zero field with the final codes. Where the
   residual exceeds half a step, the neighbouring OFS code is read as well
   and kept if its residual is smaller.

The trim refuses a part, and the trim bench prints accepted = 0, when a code
falls outside its range before clamping, when the gain reading of step 2 lies
outside 5 to 20 mV/mT, or when OUT read at zero field and at +20 mT with the
final codes gives a sensitivity outside 9.7 to 10.3 mV/mT or an offset
beyond 0.25 mT at 10 mV/mT (2.5 mV), the residual offset at 27 C as the
offset_27c row refers it.

The codes' steps are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Code
     - Range
     - Default
     - Step
   * - BIAS[4:0]
     - 0 to 31
     - 16
     - stage current I0 (0.84 + 0.01 code), so each code moves the
       sensitivity by about 1% of its value at code 16 (-16% to +15%)
   * - OFS[5:0]
     - 0 to 63
     - 32
     - about 3.1 mV at OUT (0.31 mT), and each code above 32 raises OUT.
       The step follows the feedback resistor's corner, so the trim measures
       it where its first correction spans four codes or more (step 2).

9. Behavioral model
===================

The real-number SystemVerilog model (model/riesh_model.sv) reads like its
equations. A field B in mT gives V(S2) - VREF = (1 - L) x G_H x I(BIAS) x B
+ Voff, where G_H is the plate's Hall gain near 117 V/AT, L the switching loss
and Voff the untrimmed input offset. I(BIAS) follows the bias code by its
measured step. The preamplifier adds its gain and the offset DAC's step times
(OFS - 32), a cubic term sets the nonlinearity, a second-order section (f0,
Q) stepped at a fixed 2.5 ns gives the response, and a square wave that
follows CLK, filtered the same way, gives the ripple. An unknown bit on BIAS,
OFS or CLK, or a parameter out of its range, stops the model with a message.

The model bench takes every parameter from short transistor runs of the
blocks at the same corner and none from a run of the whole channel, except
the ripple's amplitude. The plate deck wires the bias generator with its
level buffers, the bias DAC, the chopper driver, the stage array, the OTA and
the loop compensation on the plate exactly as the top level does. The
preamplifier and its gain network stay on S2 as its load, because their
input capacitance moves the chopped average at S2, and the offset DAC and
the filter are left out. The section bench holds the chain from S2 to OUT.
The source of each parameter is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Parameter
     - Run
     - Taken as
   * - I(BIAS)
     - plate deck, held
     - plate current at code 16 and zero field, both phases averaged
   * - bias step
     - plate deck, held
     - plate current at code 31 less code 0, over 31 times I(BIAS)
   * - G_H
     - plate deck, held
     - slope at S2 between -10 and +10 mT, both phases averaged, over
       I(BIAS)
   * - L
     - plate deck, chopped
     - one less the chopped slope at S2 over the held one, from two runs
       of 1.5 us at -10 and +10 mT, each averaged over 0.75 to 1.5 us
   * - Voff
     - plate deck and section bench
     - held offset at S2, plus the preamplifier's output offset over its
       gain
   * - gain, offset step
     - section bench
     - DC gain at offset code 32, and the step between codes 0 and 63
   * - f0, Q
     - section bench
     - fit of the second-order magnitude up to 1.2 times its -3 dB point
   * - cubic term
     - plate deck and section bench
     - cubic fitted to the plate's held transfer over +-20 mT passed
       through a cubic fit of the section's DC transfer over +-5 mV at S2
   * - ripple
     - func deck (whole channel)
     - square wave scaled so that the model's peak-to-peak ripple at OUT
       equals the channel's over six periods at -10 mT

The square wave's amplitude is the one parameter taken from the whole
channel. The channel's ripple is mostly the edges' 8 MHz second harmonic,
which a square wave at 4 MHz does not hold, and it reaches OUT through the
bias paths of the whole channel as well as through S2. The ripple has no
mean, so it does not enter the sensitivity. The bench then runs the func
deck on the whole channel and prints the model's sensitivity error (the
model_agreement row), so a fault of the top level ahead of S2 moves the
transistors and not the model. A planted fault that exchanges bias code bits
3 and 4 in the top level must fail that row. The model's parameters at each
corner are listed in the next table, beside the transistor figures
that the same bench measures. The generated table comes from a run before
the plate deck, in which the Hall gain, plate current and switching loss
came from the whole channel and the cubic term from its DC sweep.
The records too long for CI (the trim procedure over a thousand parameter
draws, the linearity over +-40 mT and the ripple spectrum) run on the model
and are kept, with their plots, in RIESH model records.

.. model parameters: generated by doc/results.py

The parameters and figures below come from the model bench (make test run of commit 3510018, model, from block runs with the array extracted, other blocks schematic). Figures named channel are the transistors'.

.. list-table::
   :header-rows: 1
   :widths: 36 8 10 10 10 10

   * - Parameter or figure
     - Unit
     - tt
     - slow
     - slow_cold
     - fast
   * - Hall gain G_H, held phases
     - V/AT
     - 116.9
     - 116.8
     - 116.9
     - 116.9
   * - switching loss L, chopped against held
     - %
     - 1.364
     - 2.667
     - 1.665
     - 0.8903
   * - plate current I(BIAS) at code 16
     - mA
     - 1.732
     - 1.724
     - 1.715
     - 1.741
   * - plate current step per BIAS code
     - %
     - 0.9927
     - 0.9893
     - 0.9904
     - 0.9956
   * - input offset Voff at S2
     - uV
     - 22.72
     - 22.37
     - 32.46
     - 21.67
   * - preamplifier gain A
     -
     - 50.99
     - 50.92
     - 51.03
     - 51.03
   * - offset step at the preamplifier output
     - mV
     - 3.164
     - 3.748
     - 3.454
     - 2.673
   * - cubic coefficient c3
     - 1/V2
     - -9.618e-05
     - -0.0002882
     - -7.684e-05
     - -5.104e-05
   * - section f0
     - kHz
     - 305.2
     - 224.2
     - 262.3
     - 416.5
   * - section Q
     -
     - 0.7337
     - 0.7404
     - 0.7192
     - 0.7244
   * - square wave at the filter input
     - mV
     - 54.16
     - 94.67
     - 59.51
     - 29.12
   * - model sensitivity
     - mV/mT
     - 10.18
     - 9.958
     - 10.05
     - 10.29
   * - channel sensitivity (func)
     - mV/mT
     - 10.22
     - 9.994
     - 10.09
     - 10.34
   * - model against channel
     - %
     - -0.4229
     - -0.3638
     - -0.3887
     - -0.4689
   * - model bandwidth
     - kHz
     - 315.9
     - 234
     - 266.4
     - 425.9
   * - channel S2 to OUT bandwidth (.ac)
     - kHz
     - 316.4
     - 234.2
     - 266.7
     - 426.2
   * - model settling, 10 mT step
     - us
     - 3.55
     - 4.763
     - 4.125
     - 2.65
   * - channel settling, 20 mT step of func
     - us
     - 3.812
     - 5.15
     - 4.388
     - 2.862
   * - model ripple
     - mT
     - 0.07784
     - 0.07339
     - 0.06318
     - 0.07806
   * - channel ripple at -10 mT (func)
     - mT
     - 0.07784
     - 0.07339
     - 0.06318
     - 0.07806
   * - model nonlinearity, +-20 mT
     - %
     - 7.031e-05
     - 0.0002024
     - 5.559e-05
     - 3.808e-05

.. end of model parameters

10. Open items
==============

The rows that are not met and the parts that are not built are listed in the
project's pending list with their best figures and attempts, and CI prints
that list. Each item is listed below with its figure in the run of section 5
and the best figure that the list records.

.. open items: generated by doc/results.py

.. list-table::
   :header-rows: 1
   :widths: 20 14 18 48

   * - Item
     - Limit
     - This run
     - Best figure recorded
   * - ``ota_layout``
     -
     - not built
     - the OTA with its loop compensation is not drawn yet, so the row of its own configuration (ota_offset, 3 sigma within 1.0 mV over 30 samples at four corners) has no layout, extraction or configuration to run in
   * - ``preamp_layout``
     -
     - not built
     - the preamplifier is not drawn yet, so the row of its own configuration (preamp_offset, 3 sigma within 1.0 mV over 30 samples at four corners) has no layout, extraction or configuration to run in
   * - ``gainnet_layout``
     -
     - not built
     - the gain network is not drawn yet, so the row of its own configuration (gainnet_gain, 3 sigma within 50.15 to 52.19) has no layout, extraction or configuration to run in
   * - ``ofsdac_layout``
     -
     - not built
     - the offset DAC is not drawn yet, so the row of its own configuration (ofsdac_dnl, 3 sigma within 0.3 LSB) has no layout, extraction or configuration to run in
   * - ``biasdac_layout``
     -
     - not built
     - the bias DAC is not drawn yet, so the row of its own configuration (biasdac_dnl, 3 sigma within 0.3 LSB) has no layout, extraction or configuration to run in
   * - ``riesh:spec:chopped_offset_spread``
     - at least -8.2, at most 8.2 mT
     - 8.298851 mT at slow_cold, 3sigma of 6 samples
     - 8.30 mT at slow_cold (upper 3 sigma bound of six samples, lower bound -4.01 mT) against 8.2 mT, with 7.85 mT at slow, 6.56 mT at tt and 5.64 mT at fast, in the CI run of commit 56f4c98 (array extracted, other blocks schematic)
   * - ``crossings:spec:off_level_kick``
     -
     - outside CI, signoff/crossings.toml
     - 22.15 mV at fast_hot (ff, 3.6 V, 125 C, low R and C) against at most 20 mV, 22.05 mV at fast_hot_low and 21.93 mV at slow_low_rc, levels bench on the schematic in the make crossings run of commit aea44a7, no mismatch
   * - ``design:rectified_offset``
     -
     - not built
     - the rectified part of the chopped offset is 1.82 to 3.06 mT sigma over the four corners (make sensitivity at commit aea44a7, each pair device's sensitivity times the kit's threshold mismatch) against the target of 1.0 mT

.. end of open items
