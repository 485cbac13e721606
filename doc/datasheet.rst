.. ===========================================================================
.. datasheet.rst           thule-null datasheet
.. ===========================================================================

=====================================
thule-null datasheet
=====================================

1. Description
==============

thule-null is the I-channel input stage of the receive baseband of a UHF RFID
reader on SKY130. A fully differential transimpedance amplifier of 20 kOhm
(86 dBOhm) takes the current of the down-conversion mixer and stays flat
beyond the widest reader channel of 1.28 MHz. At start-up a
successive-approximation state machine sets a signed 7-bit current DAC at the
amplifier inputs, so that the DC left by the reader's own carrier leakage, and
the amplifier's own offset, are removed before the next filter sees them.

The IP shares the 1.8 V rail with the CPU and the Gen-2 logic. The signal path
is fully differential, every bias is referred to the rail that it controls, and
the output common mode follows an external quiet reference. The trim current
is sunk to ground by cascoded NMOS sinks, and every unit that the code does
not need is dumped to vdd, so the supply current does not change with the code
and mid-code puts no DAC noise on the inputs. Once the calibration is done, the
gate line of the magnitude units is low-pass filtered and the switch gates are
driven from a filtered rail, so the DAC stays quiet at the code that the
leakage sets (section 5.1).

Every figure below names the run that printed it. The runs are listed in
section 12.

2. Block diagram
================

The blocks are connected as shown below.

::

   inp  o--+------> +-----------+ op_p ---- outp o--+--> tia_comparator --> cmp
           |        |  tia_ota  |                    |   (clock = clk AND cmp_en)
   inm  o--+------> +-----------+ op_m ---- outm o--+
           |             ^ CM part of the stage-1 loads      |
           |        tia_cmfb (DDA) <----------- outp, outm, vcm
           |        Rf || Cf, outm to inp and outp to inm (tia_core)
           +------- tia_dac (7-bit NMOS sinks) <-- code[6:0], done <-- thule_null_cal <-- cmp
   ibias o--> tia_bias (cascode mirror tree) --> every bias current, gated by en

The blocks and their views are given in the table below. The core
(tia_core), the DAC, the comparator and the bias tree are drawn and
extracted.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Cell
     - View
     - Function
   * - tia_ota
     - drawn in tia_core
     - Two-stage Miller OTA, nfet_01v8_lvt input pair, pfet_01v8_lvt loads
       split into fixed and common-mode parts, Miller Cc with a nulling
       resistor on each side, second-stage gates held at vdd while en is
       low
   * - tia_cmfb
     - drawn in tia_core
     - Continuous-time common-mode feedback built as a differential
       difference pair
   * - tia_core
     - layout (Magic)
     - OTA, CMFB, two Rf of 20 kOhm (res_high_po) and two Cf (MIM)
   * - tia_dac
     - layout (Magic)
     - Sign and magnitude current-steering DAC, 0.25 uA an LSB, cascoded
       NMOS sinks switched to inp, inm or the dump. The units' gate line is
       filtered by 3.3 MOhm once done rises, and the switch drivers take a
       rail filtered at 100 kHz
   * - tia_comparator
     - layout (Magic)
     - StrongARM latch with an SR latch on its outputs, clocked by clk AND
       cmp_en
   * - tia_bias
     - layout (Magic)
     - Wide-swing cascode mirror tree from the 10 uA reference, powered
       down by en, which also pulls every output to vss
   * - thule_null_cal
     - SystemVerilog
     - Successive-approximation state machine of the trim

3. Pins
=======

The analog top ``thule_null`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inm
     - input
     - mixer current, virtual ground of the amplifier
   * - outp, outm
     - output
     - differential output, common mode at vcm
   * - vcm
     - input
     - output common-mode reference, 0.9 V, gate load only
   * - ibias
     - input
     - 10 uA reference current, sunk by the IP
   * - en
     - input
     - enable, low powers every block down
   * - code6 to code0
     - input
     - DAC code, code6 is the sign and code5 to code0 the magnitude
   * - done
     - input
     - calibration done, from the state machine through a
       sky130_fd_sc_hd__buf_2, high puts the DAC's gate-line filter in
   * - clk
     - input
     - 4 MHz comparator clock
   * - cmp_en
     - input
     - comparator clock enable
   * - cmp
     - output
     - 1 when outp was above outm at the last decision

The differential input current iin = i(inp) - i(inm) gives
v(outp) - v(outm) = +20 kOhm x iin. The DAC adds
-(2 x sign - 1) x magnitude x 0.25 uA to iin, so +10 uA is nulled at sign 1
and magnitude 40. The state machine ``thule_null_cal`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 4 MHz clock
   * - rst_n
     - input
     - reset, active low
   * - en
     - input
     - enable, low holds the state machine in reset
   * - cmp
     - input
     - comparator decision
   * - track
     - input
     - high after done lets the code follow the leakage, synchronized
       through two flops (section 7.1)
   * - code[6:0]
     - output
     - DAC code, sign and magnitude
   * - cmp_en
     - output
     - comparator clock enable, launched on the falling edge of clk
   * - done
     - output
     - high once the trim is set

4. Operating conditions
=======================

The IP is specified under the conditions below. The bench models the mixer on
each side as a current source in parallel with 5 kOhm and 2 pF returned to
0.9 V, and loads each output with 2 pF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Reference current into ibias
     -
     - 10 uA
     -
   * - vcm
     -
     - 0.9 V
     -
   * - Clock clk
     -
     - 4 MHz
     -
   * - Leakage current to be nulled
     - -10 uA
     -
     - +10 uA

Sign-off runs three corners. Slow is ss at 1.62 V and -40 C with high
resistors and capacitors, fast is ff at 1.98 V and 85 C with low resistors
and capacitors, and tt is typical at 1.8 V and 27 C. The crossings of process
against passives are recorded in "thule-null crossed corners".

5. Electrical characteristics
=============================

The table below gives every row of the specification with its limit, its
worst figure and the corner of that figure. The source column gives the
netlist as signoff prints it. In every whole-circuit run the four analog
blocks (core, DAC, comparator, bias tree) and the logic's output buffers are
their layouts extracted for capacitance, which signoff prints as
"configured". "Layout" is a drawn block alone in its own configuration. Calibration rows give the worst of the test
currents -10, 0 and +10 uA, and at tt also -3 and +5 uA.

.. list-table::
   :header-rows: 1
   :widths: 30 15 13 10 18 14

   * - Characteristic
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Output offset after trim
     - within +/-25 mV
     - -4.95 mV
     - tt, -3 uA
     - configured
     - S8
   * - Output offset before trim (reported)
     - none
     - 219.1 mV
     - slow
     - configured
     - S8
   * - Calibration done, from enable
     - at most 20 us
     - 16.0 us
     - every corner
     - configured
     - S8
   * - Power after calibration, 1.8 V, 27 C
     - at most 3 mW
     - 1.16 mW
     - tt
     - configured
     - S8
   * - Transimpedance, 10 kHz to 1.3 MHz, lowest
     - at least 84 dBOhm
     - 84.82 dBOhm
     - fast
     - configured
     - S8
   * - Transimpedance, 10 kHz to 1.3 MHz, highest
     - at most 88 dBOhm
     - 86.81 dBOhm
     - slow
     - configured
     - S8
   * - Input noise at 500 kHz, DAC at mid-code
     - at most 3 pA/rtHz
     - 2.28 pA/rtHz
     - fast
     - configured
     - S8
   * - Phase margin, worse of both loops
     - at least 50 deg
     - 65.4 deg
     - fast
     - configured
     - S8
   * - Supply gain at 1 MHz
     - at most -30 dB
     - -73.3 dB
     - slow
     - configured
     - S8
   * - Supply gain at 1 MHz, 20 mismatch samples
     - at most -30 dB
     - -58.9 dB
     - tt
     - configured
     - S8
   * - Supply gain at 1 MHz (stretch)
     - at most -40 dB
     - -73.3 dB
     - slow
     - configured
     - S8
   * - THD, 1 Vpp at 200 kHz (stretch)
     - at most -50 dB
     - -98.6 dB
     - tt
     - configured
     - S8
   * - Model code less transistor code
     - within +/-1 LSB
     - +1 LSB
     - tt, +10 uA
     - model and configured
     - S8
   * - Logic bench failures
     - 0
     - 0
     - RTL
     - Icarus
     - S8
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL
     - Icarus
     - S8
   * - Routing, antenna and DRC violations
     - 0
     - 0
     - routed
     - OpenROAD flow
     - S8
   * - Setup slack, 5% derate
     - at least 0 ns
     - 116.8 ns
     - slow Liberty
     - routed, extracted RC
     - S8
   * - Hold slack, 5% derate
     - at least 0 ns
     - 0.109 ns
     - fast Liberty
     - routed, extracted RC
     - S8
   * - Core transimpedance, lowest
     - at least 84 dBOhm
     - 84.81 dBOhm
     - fast
     - layout
     - T5
   * - Comparator decision, +1 and -1 mV
     - at most 100 ns
     - 4.29 ns
     - slow, -1 mV
     - layout
     - K3
   * - Bias output error, 0.4 and 1.1 V
     - within +/-5%
     - +0.60%
     - fast, 0.4 V
     - layout
     - B3
   * - DAC full scale, magnitude 63, either sign
     - 15.0 to 16.5 uA
     - 15.748 uA
     - fast, sign 0
     - layout
     - D1

The setup and hold rows take in recovery and removal on the synchronized
reset. Setup slack at the fast corner is 118.6 ns and hold slack at the slow
corner 0.60 ns. The worst removal slack is 0.40 ns at the fast corner.

At +10 uA the model ends on magnitude 40 and the transistors on 39. That test
current lies 0.03 LSB from the boundary of magnitude 40, where the output is
within 0.1 mV of zero, so the model's last step turns on the extracted
comparator's systematic offset of -0.14 mV that the cmp bench measures. The
other four test currents agree exactly (section 8.3).

The project's own checks are given in the next table. They cover the budgets
of the plan, the standby current and the findings of "thule-null design
review".

.. list-table::
   :header-rows: 1
   :widths: 40 18 16 12 14

   * - Characteristic
     - Limit
     - Worst
     - Corner
     - Source
   * - Tracking, signed code 12 us after done less the code at done,
       +10 uA and a +1.5 uA step 1.2 us after done
     - +2 to +3
     - +3
     - every corner
     - configured
   * - Standby current into vdd, en low after a calibration with the
       tracking loop running
     - at most 1 uA (tt, slow), 5 uA (fast)
     - 0.61 uA
     - fast
     - configured
   * - Comparator offset, 3 sigma of 20 samples
     - at most 6 mV
     - 3.64 mV
     - tt
     - configured
   * - OTA input offset, 3 sigma of 20 samples
     - within +/-5 mV
     - 3.19 mV
     - tt
     - configured
   * - DAC bit 0, 20 samples
     - 0.95 to 1.05 LSB
     - 1.045 LSB
     - tt
     - configured
   * - DAC bit 5, 20 samples
     - 30.4 to 33.6 LSB
     - 33.19 LSB
     - tt
     - configured
   * - DAC step at each major carry, 20 samples
     - 0 to 2 LSB
     - 0.91 to 1.08 LSB
     - tt
     - configured
   * - Output CM within 10 mV of vcm, from either rail
     - at most 4 us
     - 0.49 us
     - fast
     - configured
   * - Input noise at 500 kHz, magnitude 40 against +10 and -10 uA,
       done high
     - at most 3 pA/rtHz
     - 2.47 pA/rtHz
     - fast
     - configured
   * - Supply gain at 1 MHz, magnitude 40, either sign
     - at most -40 dB
     - -62.0 dB
     - tt, sign 0
     - configured
   * - Supply gain at 1 MHz, magnitude 63, either sign
     - at most -40 dB
     - -56.1 dB
     - tt, sign 1
     - configured
   * - Output drift 4 to 5 us after done, against 0.2 to 1.2 us
     - within +/-1 mV
     - -0.006 mV
     - fast, +10 uA
     - configured
   * - DAC current step when done rises, magnitude 63
     - at most 25 nA
     - 2.43 nA
     - fast
     - configured
   * - DAC switch drop, read 0.9 us after a step from zero to full scale,
       inputs at 0.88 and 0.90 V
     - at most 50 mV
     - 44.4 mV
     - slow, 0.90 V
     - schematic
   * - DAC sink and cascode vds - vdsat, inputs at 0.88 and 0.90 V
     - at least 50 mV
     - 74 mV
     - fast, 0.88 V
     - schematic
   * - DAC bit-5 error 5 us after enable
     - at most 25 nA
     - 1.71 nA
     - fast
     - configured
   * - Smallest vds - vdsat, OTA
     - at least 50 mV
     - 172 mV
     - slow
     - schematic
   * - Smallest vds - vdsat, OTA, +/-25 uA in
     - at least 20 mV
     - 172 mV
     - slow
     - schematic
   * - Smallest vds - vdsat, CMFB
     - at least 50 mV
     - 182 mV
     - slow
     - schematic
   * - Smallest vds - vdsat, CMFB, +/-25 uA in
     - at least 20 mV
     - 25 mV
     - slow
     - schematic
   * - Smallest vds - vdsat, bias tree
     - at least 50 mV
     - 69 mV
     - fast
     - schematic
   * - Comparator clock pulses a calibration
     - exactly 7
     - 7
     - every corner
     - configured
   * - Shortest comparator clock pulse
     - at least 100 ns
     - 125.3 ns
     - fast
     - configured

All figures of this table are from run S8. The rows marked schematic read
device parameters by name and place a schematic copy of the block under
another name (tia_dac_schematic for the DAC), because the extraction
renumbers devices. With en low after a calibration the standby current is
0.024 uA at tt and 0.018 uA at slow, the reference
of 10 uA flows to vss through its own pin, and the output common mode rests
at 0.900 to 0.906 V.

5.1 DAC at the nulling code
---------------------------

The specification judges the noise and the supply gain at mid-code, where
every unit is dumped and the DAC adds nothing. In use the code sits where it
nulls the leakage, so the same figures are judged there too, at magnitude 40
(10 uA) of each sign and, for the supply gain, at full scale. Two parts of
tia_dac keep them low.

The 40 replica units copy ib_dac onto their gate line, and at magnitude 40
the 63 magnitude units would pass the bias tree's noise to the inputs with a
gain of 40/41. The magnitude units' gates are therefore fed through a
res_high_po of 3000/0.35 um, 3.34 MOhm at tt and 2.95 MOhm at fast from the
kit's model (10 segments in the schematic, 64 bodies of 46.9 um in the
layout), whose corner with the units' gate capacitance is 7.9 kHz at fast on
the schematic. The filter
cannot settle in the 16 clocks before the sign decision, so a transmission
gate (pfet_01v8_lvt and nfet_01v8_lvt of 1/0.35 um) shorts it until done
rises. The PMOS carries the line at slow, where it sits near 0.96 V and an
NMOS alone would turn itself off. en low clears done, so the bypass closes
and the DAC's pull-down takes both lines to vss.

The decoders hold the gates of the ON switches at their supply. At slow the
switches sit in weak inversion, so the unit node follows the gate, and a
dummy switch on the other input cannot balance the coupling. The NOR gates
that drive the switch gates therefore take their supply through 200 kOhm with
8 pF of MOS capacitance (100 kHz), which draws only leakage in steady state.

The input noise against the nulled leakage at tt, sign 1, is given in the
table below, each cell before the repair (run R1, DAC schematic) and after
it on the drawn DAC (run R3). The mixer carries the leakage that the code
nulls, and its 5 kOhm are noiseless.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Magnitude (leakage)
     - 10 kHz
     - 40 kHz
     - 500 kHz
     - 10 kHz to 1.28 MHz
   * - 0 (0 uA)
     - 3.60 / 3.60
     - 2.46 / 2.46
     - 1.95 / 1.95
     - 2.24 / 2.24
   * - 20 (5 uA)
     - 4.45 / 4.79
     - 3.12 / 2.69
     - 2.40 / 2.04
     - 2.71 / 2.36
   * - 40 (10 uA)
     - 6.28 / 7.20
     - 4.46 / 3.17
     - 3.32 / 2.14
     - 3.67 / 2.53
   * - 63 (15.75 uA)
     - 8.82 / 10.42
     - 6.30 / 3.91
     - 4.59 / 2.26
     - 5.02 / 2.78

Noise densities are in pA/rtHz and the integrated noise in nA rms. Above
about 20 kHz the filter removes most of the bias chain's noise, and at
500 kHz the DAC's own units and the OTA's input pair lead. Below the corner
the resistor's own noise reaches the units, so the noise at 10 kHz rises
with the code, and the figure integrated over the widest channel is the one
to compare. The noise run of the extracted DAC lists a thermal term for each
of the filter's 64 drawn bodies (run S7), so ngspice does count the filter's
own noise. The supply gain at 1 MHz at the nulling codes is given in section
5, -62.0 dB at worst at magnitude 40 and -56.1 dB at magnitude 63 on the
extracted DAC (run S7), against -41.5 and -38.7 dB before the repair. The
drawn DAC reads about 4 dB worse at magnitude 63 than its schematic did
(-60.6 dB, run S6).

6. Typical curves
=================

The transimpedance at the three corners is shown below (run P4). The grey band
is the 86 +/- 2 dBOhm window, and the vertical lines mark 10 kHz and 1.3 MHz.

.. image:: plots/transimpedance.png

The input-referred current noise at tt with the mixer's 5 kOhm noiseless is
shown below (run P4). It comes from the model bench's noise run, and flicker
noise of the input pair sets its rise below 20 kHz.

.. image:: plots/input_noise.png

The loop gain of the differential and common-mode loops at tt, taken with
Tian's probes at the OTA outputs, is shown below (run P4).

.. image:: plots/loop_gain.png

7. Calibration timing
=====================

The reset of ``thule_null_cal`` is rst_n AND en, asserted asynchronously and
released through a two-flop synchronizer, so the search never runs on an
amplifier that is powered down. The timing of one calibration is given in the
table below, in clocks of 250 ns from the synchronized release.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Step
     - Clocks
     - Action
   * - Wait
     - 0 to 16
     - Every bias settles, the DAC gate line included
   * - Sign
     - 16 to 17
     - cmp_en high for one clock, sign = cmp at code 0
   * - Each magnitude bit, 5 to 0
     - 6 each
     - Bit set, 4 clocks of settling, cmp_en high for one clock, bit kept
       when cmp equals the sign
   * - done
     - 60
     - done rises, 15 us after the synchronized release, and the DAC's
       gate-line filter goes in

cmp_en is launched on the falling edge of clk, so it is steady through each
high phase and the clock gate in the comparator makes no short pulse. Note
that dropping en while clk and cmp_en are both high clears cmp_en at once and
cuts that comparator pulse short. The search restarts in any case.

The calibration at tt with +10 uA is shown below (run P4). Enable rises at
1 us and reset is released at 1.53 us. The output starts at 199 mV, the sign is
taken at 6.5 us, and done rises at 17.0 us (16.0 us from enable) on sign 1
and magnitude 39 with 4.88 mV left.

.. image:: plots/calibration.png

7.1 Tracking
------------

The carrier leakage changes while the reader runs, with the antenna's
surroundings and the power amplifier's temperature. While track is high after
done, ``thule_null_cal`` follows it with one comparator decision every 8
clocks. cmp = 1 (outp above outm, so the DAC takes too little) is a vote up
and cmp = 0 a vote down. Two votes the same way in a row step the signed code
(2 x sign - 1) x magnitude by one towards the null, and the vote count
returns to zero after a step, after two opposite votes and while track is
low. The search and its timing are unchanged, and done stays high while the
code tracks. The loop's timing is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Synchronizer of track
     - two flops, cleared with the reset
   * - First decision
     - cmp_en high in the clock after tracking starts, decision read on
       the next rising edge
   * - Decision period
     - 8 clocks (2 us)
   * - Votes a step
     - 2, the same way in a row
   * - Step
     - 1 LSB, 0.25 uA at the inputs, 4.99 mV at the output at tt
   * - Fastest step rate
     - one every 16 clocks (4 us)
   * - Slew
     - 62.5 nA/us at the inputs
   * - Code range
     - -63 to +63, held at either end

cmp_en is launched on the falling edge of clk as in the search, and the
decision is read on the rising edge after the one that clocks the
comparator. A step from magnitude 0 takes the step's sign, and a step to
magnitude 0 keeps the sign it had. en low resets the loop with the rest of
the state machine, and done falls.

The track bench runs the whole circuit with track high from the start and
+10 uA of leakage, whose residual after the search has the polarity of the
leakage step, +1.5 uA 1.2 us after done. Its figure is the signed code 12 us
after done less the code at done, which a loop that never steps, or steps the
wrong way, prints as 0 or less. The results are given in the table below (run
S8).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Code at done
     - +39
     - +40
     - +39
   * - Residual at done, 0.2 to 1.2 us
     - 4.88 mV
     - 0.33 mV
     - 3.78 mV
   * - Code 12 us after done
     - +42
     - +43
     - +42
   * - Code change (row ``tracking_code_change``, +2 to +3)
     - +3
     - +3
     - +3
   * - Output 10 to 12 us after done
     - 21.2 mV
     - 18.3 mV
     - 18.2 mV

The step raises the output by 30 mV at tt, and the loop takes one LSB off
it 2.5, 6.5 and 10.5 us after done, as the timing table predicts. The run
at tt is shown below (run P5). In the traces that the track bench writes in
run S8, each decision kicks the output by up to 3.3 mV (fast) for about
130 ns, with a net area under 0.1 mV ns. A step that carries into a higher
bit (39 to 40) switches several code lines at once, and their skew shows as
a glitch of a few nanoseconds on the code read from the buffered lines and
on the output.

.. image:: plots/tracking.png

The model runs the same loop edge by edge (``sar.track``), and ``make
track-forecast`` forecasts it over 2000 parts drawn on the fixed seed from the
mismatch samples of the ota_mm, cmp and dac_mm benches, with the comparator
noise of 203 uV rms on every decision (run F1). A part's slew is one mean
step of its DAC every 4 us, 62.5 nA/us at tt without mismatch and 59.3 to
64.9 nA/us from the 1st to the 99th percentile of parts, because the bit
currents of one part move together. A ramp from -10 to +10 uA, or back,
keeps the output of 99% of parts within 25 mV at every clock edge up to
62.0 nA/us rising and 62.1 nA/us falling (12 bisection steps). Past a
part's slew its lag grows for as long as the ramp lasts, so a longer ramp
brings the figure down towards the slew of the slowest parts.

With the leakage held, the code dithers about the null. The forecast at five
held leakages is given in the table below (run F1, 2048 clocks after 256 of
settling).

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 17 17 16

   * - Leakage
     - Codes, no mismatch
     - Parts on two codes
     - Peak-to-peak, median
     - Peak-to-peak, 99th percentile
     - Fundamental, median
   * - 0
     - 0 and +1
     - 88.3%
     - 4.97 mV
     - 10.21 mV
     - 125 kHz
   * - +5.3 uA
     - +21 and +22
     - 90.3%
     - 4.97 mV
     - 10.13 mV
     - 125 kHz
   * - -5.3 uA
     - -22 and -21
     - 89.1%
     - 4.96 mV
     - 10.17 mV
     - 125 kHz
   * - +10 uA
     - +40 and +41
     - 89.7%
     - 4.97 mV
     - 10.20 mV
     - 125 kHz
   * - -10 uA
     - -40 and -39
     - 88.1%
     - 4.98 mV
     - 10.26 mV
     - 125 kHz

Most parts alternate between two codes, one step every 4 us. The other 10
to 12% visit more than two codes, because one of their codes leaves the output
within the comparator's noise of its threshold, where the votes split at
random. Their output then moves by about 10 mV peak to peak, and the code
changes less often (158 kHz at the 1st percentile of the change rate, against
250 kHz).

A loop with one comparator and a step of one LSB dithers between the two
codes either side of the null, which puts a square wave of one step (5 mV)
at up to 125 kHz on the output, inside the reader's channel. The reader's own
commands move the leakage too, because ASK modulates the carrier that leaks.
A low pulse of up to 13 us at a Tari of 25 us gives six votes of one sign,
and so three steps. The reader must therefore raise track only on unmodulated
carrier while no tag replies, that is on the settling carrier before the
first command and in the gaps between a tag's reply and the next command,
and lower it before it modulates or listens.

8. Model of errors and noise
============================

8.1 Equations
-------------

The model (``python/model/sar.py``) computes the output at each code as

  Vout(code) = Zt x (iin - (2s - 1) x sum of bk x Ik) + (1 + Rf/Rs) x Vos,ota

with s the sign and bk the magnitude bits, and decides
cmp = [Vout - Vos,cmp + vn > 0] step by step as ``thule_null_cal`` does. vn is
a draw of the output noise that one decision sees. Rf/Rs is taken as Zt over
the mixer's 5 kOhm.

8.2 Parameters
--------------

The command bench ``model`` takes every parameter from short block decks at
the same corner, through the sign-off header and netlist, for each test
current. Zt and the output noise spectrum come from an AC and noise run of the
whole analog top at mid-code (``benches/model_amp.sp``), each Ik from a DC run
of the DAC at each single bit (``benches/dac_mm.sp``), Vos,ota from the closed
loop core (``benches/ota_mm.sp``) and Vos,cmp from the comparator's bisection
(``benches/cmp.sp``). The output noise is taken at 500 kHz, and its noise
bandwidth is the integral of the whole spectrum up to 1 GHz over that density
squared. The parameters at tt without mismatch are given in the table below
(run S7).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Deck
   * - Zt at 10 kHz
     - 19943 Ohm
     - model_amp
   * - I0 to I5
     - 250.18, 500.35, 1000.7, 2001.3, 4002.7, 8005.3 nA
     - dac_mm
   * - Vos,ota
     - 0.00 mV
     - ota_mm
   * - Vos,cmp
     - -0.137 mV (bisection step 0.008 mV), set by the extracted layout
     - cmp
   * - Output noise density at 500 kHz
     - 38.78 nV/rtHz
     - model_amp
   * - Noise bandwidth at the comparator
     - 27.34 MHz
     - model_amp
   * - rms of vn
     - 203 uV
     - model_amp

8.3 Agreement with the transistors
----------------------------------

At tt without mismatch the model's search and the whole-circuit calibration
give the codes below (run S7). The model decides without vn here, because the
transistor transient is noiseless.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Test current
     - Model code
     - Transistor code
     - Difference
   * - -10 uA
     - -39
     - -39
     - 0 LSB
   * - -3 uA
     - -11
     - -11
     - 0 LSB
   * - 0
     - 0 (sign 1)
     - 0 (sign 1)
     - 0 LSB
   * - +5 uA
     - +20
     - +20
     - 0 LSB
   * - +10 uA
     - +40
     - +39
     - +1 LSB

+10 uA lies 0.03 LSB from the boundary of magnitude 40, because the bits are
0.07% heavy, so the output at magnitude 40 is within 0.1 mV of zero and the
last decision turns on the comparator's offset. The model takes the -0.137 mV
of the extracted comparator from its bisection deck and keeps the bit, and in
the calibration, with the amplifier's kickback and settling, the comparator
clears it. A difference of one LSB at an exact boundary is what the
agreement row allows for.

8.4 Forecasts
-------------

``make forecast`` draws 10^4 parts on a fixed seed (20261220). Each part takes
a leakage current uniform over -10 to +10 uA, its OTA and comparator offsets
from normal distributions fitted to 20 mismatch samples of the block benches,
and its six bit currents from their joint normal distribution, so that a
shared bias error moves every bit together. Each decision draws its own vn.
The results are given in the table below (run P4).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Forecast
     - Value
   * - Parts within 25 mV after trim
     - 100% of 10^4
   * - Largest residual
     - 9.29 mV
   * - 99th percentile of the residual magnitude
     - 6.82 mV
   * - Largest magnitude used
     - 43
   * - sigma of Vos,ota (input) and Vos,cmp, 20 samples
     - 0.97 mV and 1.30 mV
   * - Smallest input current for 11 dB SNR in 1.28 MHz, tt
     - 7.81 nA rms
   * - The same at the fast corner, from the noise row (2.28 pA/rtHz)
     - 9.15 nA rms
   * - The same at tt with the code at magnitude 40 (2.14 pA/rtHz)
     - 8.59 nA rms
   * - From the noise integrated over 10 kHz to 1.28 MHz, tt, mid-code and
       magnitude 40
     - 7.93 and 8.99 nA rms

The sensitivity takes the density at 500 kHz as flat across the channel, or
the noise integrated over the channel where that is said, and 11 dB as the SNR that the reader needs for FM0 with ASK (Design and
Integration of A Single-chip CMOS Transceiver for Passive UHF RFID Readers,
section 2.3.2). ngspice has no periodic noise analysis, so the noise that the
clocked comparator sees is an estimate from .noise, and the comparator's own
noise is left out.

The residual after trim and the final code across the whole DAC range, without
mismatch or noise, are shown below (run P4). The residual is a sawtooth of one
LSB (5 mV) that keeps the sign's polarity, and leaves the range past the full
scale of 15.76 uA.

.. image:: plots/residual.png

8.5 Whole circuit under mismatch
--------------------------------

``make cal-mismatch`` runs the whole-circuit calibration at tt and +10 uA on 8
mismatch samples and sets the model's forecast at the same current beside it
(run M4, drawn DAC). It is kept out of CI.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at +10 uA
     - Transistors, 8 samples
     - Model, 10^4 parts
   * - Mean residual
     - 2.87 mV
     - 2.24 mV
   * - sigma of the residual
     - 1.28 mV
     - 1.94 mV
   * - Largest residual
     - 4.73 mV
     - 9.03 mV
   * - Final codes
     - +38 to +43
     - +37 to +43 (1st to 99th percentile)

Every sample ends inside the model's 1st to 99th percentile of codes. The
drawn DAC's units draw their mismatch as separate extracted devices, so the
samples are other draws than those of the schematic runs before it. Eight
samples can neither confirm nor rule out a difference between the two sigmas.

9. Calibration logic
====================

The state machine has three views besides its run inside ngspice. The
self-checking testbench (``tb/thule_null_cal_tb.sv``, bench ``logic``) drives
it with a comparator that follows the model's equation, with the parameters
and final codes that ``make cases`` writes to ``tests/cases/logic_cases.txt``.
Its comparator resolves only on a rising clk while cmp_en is high, drives cmp
5 ns later and starts unknown. The 258 test currents sit a third of an LSB
either side of every code boundary and past both full-scale ends, and the
cases cycle through the orders of en and rst_n, with track low.

The 43 tracking cases run the search with track high and then the loop, with
the leakage ramping from done. The model's own loop (``sar.track``) gives
every change of the code after done, its clock edge and its value, and the
testbench compares them one by one. The tracking cases are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Cases
     - Stimulus
   * - Ramps, 6
     - +/-10, +/-40 and +/-100 nA/us from -/+3 uA, across zero to full
       scale and on for 8 decisions at +63 or -63
   * - Drifts, 2
     - +/-2 nA/us from zero for 4000 clocks
   * - track dropped, 24
     - low for 1, 3 and 9 clocks from each of the 8 phases of the
       decision cycle, ramp of +100 nA/us
   * - en dropped, 8
     - en low in the low phase after each of the 8 phases, then a second
       search that must give the first code
   * - Held leakage, 3
     - 0 and +/-5.3 uA for 400 clocks, where the code dithers

Two monitors run through every case. cmp_en may be high on a rising edge
after done only if track was high on the edge two before it, and every
change of the code after done must come on a rising edge and move the signed
code by exactly one. Run S8, on the case file written from the parameters of
run F1, which carry the extracted comparator's offset of -0.137 mV, gave 317
calibrations, 43 tracking cases and 0 failures.

The reset test (``tb/thule_null_cal_reset_tb.sv``, bench ``reset``) starts in
Icarus from unknown state, with rst_n, en and track unknown, and releases
reset in both orders of en and rst_n, once with track low and once with track
high, running a whole calibration each time. Run S8 found no unknown output,
no unknown state register after the first clock edge and done at 60 clocks
in all four releases.

The stock OpenROAD flow (``flow/run.sh``) takes the state machine through
sky130_fd_sc_hd with CORNERS = slow fast, on the Liberty files ss at 1.60 V
and -40 C and ff at 1.95 V and -40 C, the nearest in the kit to the
specification's corners, and a 5% derate. It gives 214 cells (28 registers)
on a die of 95.4 x 95.4 um. Each corner is then timed alone on the routed
design with parasitics extracted by the kit's RC rules. The flow's ``make
lvs`` is not used, because the platform's KLayout LVS deck never connects the
pin shapes that carry the port labels, so the comparison fails on a correct
layout, and the logic needs no LVS from the flow.

10. Layout
==========

Each drawn block has a short Magic script under ``layout/`` that sources one
file of drawing helpers and places the kit's own device generators. The core
(tia_core) is mirror-symmetric about a vertical axis, with the input pair as a
two-by-two common centroid in a guard ring, the eight Rf segments
interdigitated with a dummy at each end, and the CM control and dump nodes
routed as mirrored pairs, so that each couples equally to both first-stage
nodes. The comparator's input pair is a cross-coupled quad (M1 M2 over M2 M1),
mirror-symmetric down to the integration nodes, with the latch above it and
the clock gate and SR latch beside. The bias tree has its reference and copy
in one NMOS row with a dummy at each end, and its PMOS output copies
interdigitated with the diodes M3 and M4 that they mirror, in one n-well.

The DAC (tia_dac) is placed from left to right as the gate-line filter with
its bypass, the unit array and the bit slices. The array holds the 63
magnitude units and the 40 replica units, each a strip of three 0.45/15 um
nfet_01v8_lvt in series on one diffusion, drawn from paint in two rows about
a shared vss line with its substrate taps. A row holds a shorted dummy strip,
ten replica units, two halves of 16 magnitude cells, ten replica units and a
dummy strip, with a tap column in every gap between groups, because the node
between two 15 um gates lies more than 15 um from any tap at the strip ends.
The gates of each group are continuous poly bars, contacted at the group's
outer end and strapped in m2 to the nsink or nsink_f line in m3 over the
centre of the array, so the filtered line runs over the array only. The drain
of each cell rises to the track of its bit above or below its row, and the
tracks of both rows meet on m3 trunks beside the array.

The bit of each magnitude cell is given in the map below (R replica, S
shorted dummy strip, D dummy on nsink_f). Bits 2 to 5 follow the ruler
sequence, so each is mirrored about the centre in both rows and bit 5 spans
the whole array. Bit 1 takes the two cells that face each other through the
centre, and bit 0 and the dummy the other two, so every bit's centroid lies
at the centre of the array within half a cell.

.. code-block:: text

   row 1   S RRRRRRRRRR 545354525453545D 1545354525453545 RRRRRRRRRR S
   row 0   S RRRRRRRRRR 5453545254535451 0545354525453545 RRRRRRRRRR S

The filter's 3000 um of 0.35 um res_high_po is drawn as 64 bodies of
46.9 um in two rows, joined head to head so that both ends face the array,
with the bypass transmission gate and the done inverter in a column at the
filtered end. done enters from the far side of the filter. The bit slices
hold, from the array outwards, the cascodes, the switches, their NOR drivers
and the sign and enable logic, one row a bit, with the replica cascode and
the logic below and the driver rail's resistor and MOS capacitors above. inp
and inm leave the switches on two m3 trunks side by side, which no switch
gate line crosses. Inside a slice the inm feeders pass over the inp switches
to reach their own, so the two inputs are not wired as mirror images there.
The supply gain at magnitude 63 differs by 1.3 dB between the signs at tt
(run S7).

Each block is signed off in its own configuration, which finds zero DRC errors
in KLayout's deck and in Magic's full rules, an LVS match, and its locked row
met on the extracted block at the three corners. The blocks are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 18 20 20

   * - Block
     - Size
     - Extracted wiring
     - Locked row, worst
     - Run
   * - tia_core
     - 65 x 219.1 um, 14242 um2
     - 1088 fF
     - 84.81 dBOhm at fast
     - T5
   * - tia_comparator
     - 1094.4 um2
     - 113.9 fF
     - 4.29 ns at slow
     - K3
   * - tia_bias
     - 69.4 x 31.6 um, 2194.8 um2
     - 362.1 fF
     - +0.60% at fast
     - B3
   * - tia_dac
     - 179.7 x 116.5 um, 20937 um2
     - 1320.9 fF
     - 15.748 uA at fast
     - D1

The core is shown below, then the comparator, the bias tree and the DAC
(generated by ``make layout-png``).

.. image:: tia_core_layout.png

.. image:: tia_comparator_layout.png

.. image:: tia_bias_layout.png

.. image:: tia_dac_layout.png

11. Planted faults
==================

The configurations hold six planted faults, each a patch under
``tests/faults/`` that sign-off applies to a copy. Every analog block is
drawn, so a slip in a schematic alone would fail LVS and reach no bench. Each
circuit fault therefore patches the same slip into the schematic and into the
layout script, the copy is rebuilt by ``make netlist layout``, LVS passes, and
the extracted block carries the slip to its row. The faults are given in the
table below, and the CI run of S8 caught all six.

.. list-table::
   :header-rows: 1
   :widths: 32 38 30

   * - Fault
     - Slip
     - Caught by
   * - bias_ota_mirror
     - OTA copy M7 of the bias mirror at W = 2.4 um for 24 um, in the
       schematic and the layout, so ib_ota falls to a tenth
     - noise
   * - dac_bypass_stuck
     - gate of the DAC's bypass NMOS MBYN on done instead of done_n, in the
       schematic and the layout, so the bypass stays on once done is high
     - noise_code
   * - comparator_output_before_latch
     - comparator output inverter fed from the StrongARM stage ahead of
       the SR latch, in the schematic and the layout
     - model_agreement
   * - cal_cmp_en_rising_edge
     - cmp_en launched on the rising edge of clk
     - logic_bench
   * - track_vote_inverted
     - tracking vote taken with the sign inverted, so the loop steps away
       from the null
     - logic_bench
   * - layout_rf_segment_swapped
     - one Rf segment drawn on the wrong side
     - LVS of tia_core (run T5)

12. Runs
========

The figures of this datasheet come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command
   * - S8
     - ``signoff run signoff/thule_null.toml`` in CI on a clean clone of
       commit c990767, with the tracking mode. It printed every figure of
       S7 again, apart from the flow's slacks, the standby current (now
       with the tracking loop running when en falls) and the new tracking
       row
   * - S7
     - ``signoff run signoff/thule_null.toml`` in CI on a clean clone of
       commit 28907d8
   * - T5
     - ``signoff run signoff/tia_core.toml`` in the CI run of S7, printed
       again in the CI run of S8
   * - D1
     - ``signoff run signoff/tia_dac.toml`` in the CI run of S7, printed
       again in the CI run of S8
   * - K3
     - ``signoff run signoff/tia_comparator.toml`` in the CI run of S7,
       printed again in the CI run of S8
   * - B3
     - ``signoff run signoff/tia_bias.toml`` in the CI run of S7, printed
       again in the CI run of S8
   * - S6
     - ``signoff run signoff/thule_null.toml`` in CI on a clean clone of
       commit 93662b4, with the DAC schematic
   * - P2
     - ``make plots`` on commit e63fb4f, whose model parameters wrote the
       logic bench's case file (``make cases``)
   * - P4
     - ``make plots``, which runs ``make forecast`` and the ac, stab and
       cal benches, on commit 28907d8
   * - P5
     - ``make plots`` on commit 70677ef, which added the track bench's run
       at tt and printed the forecasts of P4 again
   * - F1
     - ``make track-forecast`` on commit 3f5deb0, whose model parameters
       also write the logic bench's case file (``make cases``)
   * - M4
     - ``make cal-mismatch`` on commit 28907d8
   * - R1
     - ``signoff sim signoff/thule_null.toml noise_code --corner tt
       --samples 0 --at magnitude=0,20,40,63`` on commit 58dd768, before the
       gate-line filter and the driver rail
   * - R3
     - ``make noise-record`` on commit 28907d8

The plots are generated by ``python/plots.py`` from the runs of ``make
plots``, and the layout pictures by ``layout/layout_png.py``.
