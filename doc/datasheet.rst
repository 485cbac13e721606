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
(tia_core), the comparator and the bias tree are drawn and extracted, and the
DAC is simulated as a schematic.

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
     - schematic
     - Sign and magnitude current-steering DAC, 0.25 uA an LSB, cascoded
       NMOS sinks switched to inp, inm or the dump. The units' gate line is
       filtered by 2.8 MOhm once done rises, and the switch drivers take a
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
netlist as signoff prints it. In every whole-circuit run the core, the
comparator, the bias tree and the logic's output buffers are their layouts
extracted for capacitance and the DAC is its schematic, as the specification
keeps it, so signoff prints such a figure "on the schematic" and names tia_dac
as the only block without an extracted layout. "Layout" is a drawn block alone
in its own configuration. Calibration rows give the worst of the test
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
     - schematic (DAC)
     - S6
   * - Output offset before trim (reported)
     - none
     - 219.1 mV
     - slow
     - schematic (DAC)
     - S6
   * - Calibration done, from enable
     - at most 20 us
     - 16.0 us
     - every corner
     - schematic (DAC)
     - S6
   * - Power after calibration, 1.8 V, 27 C
     - at most 3 mW
     - 1.16 mW
     - tt
     - schematic (DAC)
     - S6
   * - Transimpedance, 10 kHz to 1.3 MHz, lowest
     - at least 84 dBOhm
     - 84.82 dBOhm
     - fast
     - schematic (DAC)
     - S6
   * - Transimpedance, 10 kHz to 1.3 MHz, highest
     - at most 88 dBOhm
     - 86.81 dBOhm
     - slow
     - schematic (DAC)
     - S6
   * - Input noise at 500 kHz, DAC at mid-code
     - at most 3 pA/rtHz
     - 2.28 pA/rtHz
     - fast
     - schematic (DAC)
     - S6
   * - Phase margin, worse of both loops
     - at least 50 deg
     - 65.4 deg
     - fast
     - schematic (DAC)
     - S6
   * - Supply gain at 1 MHz
     - at most -30 dB
     - -75.8 dB
     - slow
     - schematic (DAC)
     - S6
   * - Supply gain at 1 MHz, 20 mismatch samples
     - at most -30 dB
     - -58.6 dB
     - tt
     - schematic (DAC)
     - S6
   * - Supply gain at 1 MHz (stretch)
     - at most -40 dB
     - -75.8 dB
     - slow
     - schematic (DAC)
     - S6
   * - THD, 1 Vpp at 200 kHz (stretch)
     - at most -50 dB
     - -98.6 dB
     - tt
     - schematic (DAC)
     - S6
   * - Model code less transistor code
     - within +/-1 LSB
     - +1 LSB
     - tt, +10 uA
     - model and schematic (DAC)
     - S6
   * - Logic bench failures
     - 0
     - 0
     - RTL
     - Icarus
     - S6
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL
     - Icarus
     - S6
   * - Routing, antenna and DRC violations
     - 0
     - 0
     - routed
     - OpenROAD flow
     - S6
   * - Setup slack, 5% derate
     - at least 0 ns
     - 116.8 ns
     - slow Liberty
     - routed, extracted RC
     - S6
   * - Hold slack, 5% derate
     - at least 0 ns
     - 0.107 ns
     - fast Liberty
     - routed, extracted RC
     - S6
   * - Core transimpedance, lowest
     - at least 84 dBOhm
     - 84.81 dBOhm
     - fast
     - layout
     - T4
   * - Comparator decision, +1 and -1 mV
     - at most 100 ns
     - 4.29 ns
     - slow, -1 mV
     - layout
     - K2
   * - Bias output error, 0.4 and 1.1 V
     - within +/-5%
     - +0.60%
     - fast, 0.4 V
     - layout
     - B2

The setup and hold rows take in recovery and removal on the synchronized
reset. Setup slack at the fast corner is 118.6 ns and hold slack at the slow
corner 0.60 ns. The worst removal slack is 0.36 ns at the fast corner.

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
   * - Standby current into vdd, en low after a calibration
     - at most 1 uA (tt, slow), 5 uA (fast)
     - 0.62 uA
     - fast
     - schematic (DAC)
   * - Comparator offset, 3 sigma of 20 samples
     - at most 6 mV
     - 3.64 mV
     - tt
     - schematic (DAC)
   * - OTA input offset, 3 sigma of 20 samples
     - within +/-5 mV
     - 3.19 mV
     - tt
     - schematic (DAC)
   * - DAC bit 5, 20 samples
     - 30.4 to 33.6 LSB
     - 30.93 LSB
     - tt
     - schematic
   * - DAC step at each major carry, 20 samples
     - 0 to 2 LSB
     - 0.88 to 1.10 LSB
     - tt
     - schematic
   * - Output CM within 10 mV of vcm, from either rail
     - at most 4 us
     - 0.49 us
     - fast
     - schematic (DAC)
   * - Input noise at 500 kHz, magnitude 40 against +10 and -10 uA,
       done high
     - at most 3 pA/rtHz
     - 2.47 pA/rtHz
     - fast
     - schematic (DAC)
   * - Supply gain at 1 MHz, magnitude 40, either sign
     - at most -40 dB
     - -62.5 dB
     - slow
     - schematic (DAC)
   * - Supply gain at 1 MHz, magnitude 63, either sign
     - at most -40 dB
     - -60.6 dB
     - tt
     - schematic (DAC)
   * - Output drift 4 to 5 us after done, against 0.2 to 1.2 us
     - within +/-1 mV
     - -0.008 mV
     - fast, +10 uA
     - schematic (DAC)
   * - DAC current step when done rises, magnitude 63
     - at most 25 nA
     - 3.67 nA
     - fast
     - schematic
   * - DAC switch drop, read 0.9 us after a full-scale step
     - at most 50 mV
     - 47.5 mV
     - slow
     - schematic
   * - DAC bit-5 error 5 us after enable
     - at most 25 nA
     - 1.16 nA
     - fast
     - schematic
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
     - schematic (DAC)
   * - Shortest comparator clock pulse
     - at least 100 ns
     - 125.3 ns
     - fast
     - schematic (DAC)

All figures of this table are from run S6. With en low after a calibration
the standby current is 0.023 uA at tt and 0.017 uA at slow, the reference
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
res_high_po of 2.8 MOhm (ten segments of 300/0.35 um), whose corner with the
units' gate capacitance is 7.9 kHz at fast on the schematic. The filter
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
table below, each cell before the repair (run R1) and after it (run R2). The
mixer carries the leakage that the code nulls, and its 5 kOhm are noiseless.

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
     - 4.45 / 4.88
     - 3.12 / 2.72
     - 2.40 / 2.04
     - 2.71 / 2.36
   * - 40 (10 uA)
     - 6.28 / 7.45
     - 4.46 / 3.25
     - 3.32 / 2.14
     - 3.67 / 2.55
   * - 63 (15.75 uA)
     - 8.82 / 10.84
     - 6.30 / 4.07
     - 4.59 / 2.27
     - 5.02 / 2.81

Noise densities are in pA/rtHz and the integrated noise in nA rms. Above
about 20 kHz the filter removes most of the bias chain's noise, and at
500 kHz the DAC's own units and the OTA's input pair lead. Below the corner
the resistor's own noise reaches the units, so the noise at 10 kHz rises
with the code, and the figure integrated over the widest channel is the one
to compare. The noise run lists a thermal term for the body of each of the
ten segments (run S6), so ngspice does count the filter's own noise. The supply gain at 1 MHz at the nulling codes is given in section 5,
-62.5 dB at worst at magnitude 40 and -60.6 dB at magnitude 63, against
-41.5 and -38.7 dB before the repair.

6. Typical curves
=================

The transimpedance at the three corners is shown below (run P3). The grey band
is the 86 +/- 2 dBOhm window, and the vertical lines mark 10 kHz and 1.3 MHz.

.. image:: plots/transimpedance.png

The input-referred current noise at tt with the mixer's 5 kOhm noiseless is
shown below (run P3). It comes from the model bench's noise run, and flicker
noise of the input pair sets its rise below 20 kHz.

.. image:: plots/input_noise.png

The loop gain of the differential and common-mode loops at tt, taken with
Tian's probes at the OTA outputs, is shown below (run P3).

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

The calibration at tt with +10 uA is shown below (run P3). Enable rises at
1 us and reset is released at 1.53 us. The output starts at 199 mV, the sign is
taken at 6.5 us, and done rises at 17.0 us (16.0 us from enable) on sign 1
and magnitude 39 with 4.89 mV left.

.. image:: plots/calibration.png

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
(run S6).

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
     - 250.18, 500.34, 1000.7, 2001.3, 4002.7, 8005.3 nA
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
     - 27.22 MHz
     - model_amp
   * - rms of vn
     - 202 uV
     - model_amp

8.3 Agreement with the transistors
----------------------------------

At tt without mismatch the model's search and the whole-circuit calibration
give the codes below (run S6). The model decides without vn here, because the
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
The results are given in the table below (run P3).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Forecast
     - Value
   * - Parts within 25 mV after trim
     - 100% of 10^4
   * - Largest residual
     - 9.40 mV
   * - 99th percentile of the residual magnitude
     - 6.83 mV
   * - Largest magnitude used
     - 43
   * - sigma of Vos,ota (input) and Vos,cmp, 20 samples
     - 0.97 mV and 1.30 mV
   * - Smallest input current for 11 dB SNR in 1.28 MHz, tt
     - 7.81 nA rms
   * - The same at the fast corner, from the noise row (2.28 pA/rtHz)
     - 9.15 nA rms
   * - The same at tt with the code at magnitude 40 (2.14 pA/rtHz)
     - 8.60 nA rms
   * - From the noise integrated over 10 kHz to 1.28 MHz, tt, mid-code and
       magnitude 40
     - 7.93 and 9.04 nA rms

The sensitivity takes the density at 500 kHz as flat across the channel, or
the noise integrated over the channel where that is said, and 11 dB as the SNR that the reader needs for FM0 with ASK (Design and
Integration of A Single-chip CMOS Transceiver for Passive UHF RFID Readers,
section 2.3.2). ngspice has no periodic noise analysis, so the noise that the
clocked comparator sees is an estimate from .noise, and the comparator's own
noise is left out.

The residual after trim and the final code across the whole DAC range, without
mismatch or noise, are shown below (run P3). The residual is a sawtooth of one
LSB (5 mV) that keeps the sign's polarity, and leaves the range past the full
scale of 15.76 uA.

.. image:: plots/residual.png

8.5 Whole circuit under mismatch
--------------------------------

``make cal-mismatch`` runs the whole-circuit calibration at tt and +10 uA on 8
mismatch samples and sets the model's forecast at the same current beside it
(run M3). It is kept out of CI.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at +10 uA
     - Transistors, 8 samples
     - Model, 10^4 parts
   * - Mean residual
     - 2.25 mV
     - 2.23 mV
   * - sigma of the residual
     - 2.12 mV
     - 1.94 mV
   * - Largest residual
     - 6.00 mV
     - 9.20 mV
   * - Final codes
     - +38 to +44
     - +37 to +43 (1st to 99th percentile)

Seven samples end inside the model's 1st to 99th percentile of codes, and one
ends on +44, one code above it, with 2.71 mV left. The samples are other draws
than those of run M2 (codes +39 to +42, sigma 1.37 mV), most likely because
the DAC now holds more devices that draw mismatch from the same seeds. Eight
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
cases cycle through the orders of en and rst_n. Run S6, on the case file
written from the parameters of run P2, which carry the extracted comparator's
offset of -0.137 mV, gave 309 calibrations and 0 failures.

The reset test (``tb/thule_null_cal_reset_tb.sv``, bench ``reset``) starts in
Icarus from unknown state, releases reset in both orders of en and rst_n and
runs a whole calibration each time. Run S6 found no unknown output, no unknown
state register after the first clock edge and done at 60 clocks.

The stock OpenROAD flow (``flow/run.sh``) takes the state machine through
sky130_fd_sc_hd with CORNERS = slow fast, on the Liberty files ss at 1.60 V
and -40 C and ff at 1.95 V and -40 C, the nearest in the kit to the
specification's corners, and a 5% derate. It gives 176 cells (20 registers)
on a die of 76.6 x 76.6 um. Each corner is then timed alone on the routed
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
     - T4
   * - tia_comparator
     - 1094.4 um2
     - 113.9 fF
     - 4.29 ns at slow
     - K2
   * - tia_bias
     - 69.4 x 31.6 um, 2194.8 um2
     - 362.1 fF
     - +0.60% at fast
     - B2

The core is shown below, then the comparator and the bias tree (generated by
``make layout-png``).

.. image:: tia_core_layout.png

.. image:: tia_comparator_layout.png

.. image:: tia_bias_layout.png

11. Planted faults
==================

The configurations hold five planted faults, each a patch under
``tests/faults/`` that sign-off applies to a copy. The bias tree and the
comparator are drawn, so a slip in their schematic alone would fail LVS and
reach no bench. Each of their two faults therefore patches the same slip into
the schematic and into the layout script, the copy is rebuilt by ``make
netlist layout``, LVS passes, and the extracted block carries the slip to its
row. The DAC is still a schematic, so its fault patches the schematic alone
and is rebuilt by ``make netlist``. The faults are given in the table below,
and runs S6 and T4 caught all five.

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
   * - dac_bypass_inverted
     - the two gates of the DAC's filter bypass swapped, so the filter is
       shorted once done is high and in during the search
     - noise_code
   * - comparator_output_before_latch
     - comparator output inverter fed from the StrongARM stage ahead of
       the SR latch, in the schematic and the layout
     - model_agreement
   * - cal_cmp_en_rising_edge
     - cmp_en launched on the rising edge of clk
     - logic_bench
   * - layout_rf_segment_swapped
     - one Rf segment drawn on the wrong side
     - LVS of tia_core (run T4)

12. Runs
========

The figures of this datasheet come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command
   * - S6
     - ``signoff run signoff/thule_null.toml`` in CI on a clean clone of
       commit 93662b4
   * - T4
     - ``signoff run signoff/tia_core.toml`` in the same CI run
   * - K2
     - ``signoff run signoff/tia_comparator.toml`` in the same CI run
   * - B2
     - ``signoff run signoff/tia_bias.toml`` in the same CI run
   * - P2
     - ``make plots`` on commit e63fb4f, whose model parameters wrote the
       logic bench's case file (``make cases``)
   * - P3
     - ``make plots``, which runs ``make forecast`` and the ac, stab and
       cal benches, on commit 93662b4
   * - M2
     - ``make cal-mismatch`` on commit e63fb4f
   * - M3
     - ``make cal-mismatch`` on commit 93662b4
   * - R1
     - ``signoff sim signoff/thule_null.toml noise_code --corner tt
       --samples 0 --at magnitude=0,20,40,63`` on commit 58dd768, before the
       gate-line filter and the driver rail
   * - R2
     - ``make noise-record`` on commit 93662b4

The plots are generated by ``python/plots.py`` from the runs of ``make
plots``, and the layout pictures by ``layout/layout_png.py``.
