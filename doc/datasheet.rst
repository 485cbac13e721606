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
and mid-code puts no DAC noise on the inputs.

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
           +------- tia_dac (7-bit NMOS sinks) <-- code[6:0] <-- thule_null_cal <-- cmp
   ibias o--> tia_bias (cascode mirror tree) --> every bias current, gated by en

The blocks and their views are given in the table below. The core (tia_core)
is drawn and extracted, and the DAC, the comparator and the bias tree are
simulated as schematics.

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
       resistor on each side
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
       NMOS sinks switched to inp, inm or the dump
   * - tia_comparator
     - schematic
     - StrongARM latch with an SR latch on its outputs, clocked by clk AND
       cmp_en
   * - tia_bias
     - schematic
     - Wide-swing cascode mirror tree from the 10 uA reference, powered
       down by en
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
worst figure and the corner of that figure. The source column says where the
figure comes from. "Extracted core" means a whole-circuit run with the layout
of tia_core extracted for capacitance and the DAC, the comparator and the bias
tree as schematics, as the specification keeps them. Calibration rows give the
worst of the test currents -10, 0 and +10 uA, and at tt also -3 and +5 uA.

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
     - extracted core
     - S4
   * - Output offset before trim (reported)
     - none
     - 219.1 mV
     - slow
     - extracted core
     - S4
   * - Calibration done, from enable
     - at most 20 us
     - 16.0 us
     - every corner
     - extracted core
     - S4
   * - Power after calibration, 1.8 V, 27 C
     - at most 3 mW
     - 1.16 mW
     - tt
     - extracted core
     - S4
   * - Transimpedance, 10 kHz to 1.3 MHz, lowest
     - at least 84 dBOhm
     - 84.82 dBOhm
     - fast
     - extracted core
     - S4
   * - Transimpedance, 10 kHz to 1.3 MHz, highest
     - at most 88 dBOhm
     - 86.81 dBOhm
     - slow
     - extracted core
     - S4
   * - Input noise at 500 kHz, DAC at mid-code
     - at most 3 pA/rtHz
     - 2.28 pA/rtHz
     - fast
     - extracted core
     - S4
   * - Phase margin, worse of both loops
     - at least 50 deg
     - 65.3 deg
     - fast
     - extracted core
     - S4
   * - Supply gain at 1 MHz
     - at most -30 dB
     - -76.3 dB
     - slow
     - extracted core
     - S4
   * - Supply gain at 1 MHz, 20 mismatch samples
     - at most -30 dB
     - -60.1 dB
     - tt
     - extracted core
     - S4
   * - Supply gain at 1 MHz (stretch)
     - at most -40 dB
     - -76.3 dB
     - slow
     - extracted core
     - S4
   * - THD, 1 Vpp at 200 kHz (stretch)
     - at most -50 dB
     - -99.3 dB
     - tt
     - extracted core
     - S4
   * - Model code less transistor code
     - within +/-1 LSB
     - 0 LSB
     - tt, every test current
     - model and extracted core
     - S4
   * - Logic bench failures
     - 0
     - 0
     - RTL
     - Icarus
     - S4
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL
     - Icarus
     - S4
   * - Routing, antenna and DRC violations
     - 0
     - 0
     - routed
     - OpenROAD flow
     - S4
   * - Setup slack, 5% derate
     - at least 0 ns
     - 116.8 ns
     - slow Liberty
     - routed, extracted RC
     - S4
   * - Hold slack, 5% derate
     - at least 0 ns
     - 0.107 ns
     - fast Liberty
     - routed, extracted RC
     - S4
   * - Core transimpedance, lowest
     - at least 84 dBOhm
     - 84.81 dBOhm
     - fast
     - extracted layout
     - T2

The setup and hold rows take in recovery and removal on the synchronized
reset. Setup slack at the fast corner is 118.6 ns and hold slack at the slow
corner 0.60 ns. The worst removal slack is 0.36 ns at the fast corner.

The project's own checks are given in the next table. They cover the budgets
of the plan and the findings of "thule-null design review".

.. list-table::
   :header-rows: 1
   :widths: 40 18 16 12 14

   * - Characteristic
     - Limit
     - Worst
     - Corner
     - Source
   * - Comparator offset, 3 sigma of 20 samples
     - at most 6 mV
     - 4.41 mV
     - tt
     - schematic
   * - OTA input offset, 3 sigma of 20 samples
     - within +/-5 mV
     - -3.38 mV
     - tt
     - extracted core
   * - DAC bit 5, 20 samples
     - 30.4 to 33.6 LSB
     - 33.12 LSB
     - tt
     - schematic
   * - DAC step at each major carry, 20 samples
     - 0 to 2 LSB
     - 0.92 to 1.09 LSB
     - tt
     - schematic
   * - Output CM within 10 mV of vcm, from either rail
     - at most 4 us
     - 0.44 us
     - tt
     - extracted core
   * - Supply gain at magnitude 40, either sign
     - at most -30 dB
     - -44.5 dB
     - slow
     - extracted core
   * - Smallest vds - vdsat, OTA
     - at least 50 mV
     - 172 mV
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
     - extracted core
   * - Shortest comparator clock pulse
     - at least 100 ns
     - 125.3 ns
     - fast
     - extracted core

All figures of this table are from run S4.

6. Typical curves
=================

The transimpedance at the three corners is shown below (run P1). The grey band
is the 86 +/- 2 dBOhm window, and the vertical lines mark 10 kHz and 1.3 MHz.

.. image:: plots/transimpedance.png

The input-referred current noise at tt with the mixer's 5 kOhm noiseless is
shown below (run P1). It comes from the model bench's noise run, and flicker
noise of the input pair sets its rise below 20 kHz.

.. image:: plots/input_noise.png

The loop gain of the differential and common-mode loops at tt, taken with
Tian's probes at the OTA outputs, is shown below (run P1).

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
     - done rises, 15 us after the synchronized release

cmp_en is launched on the falling edge of clk, so it is steady through each
high phase and the clock gate in the comparator makes no short pulse. Note
that dropping en while clk and cmp_en are both high clears cmp_en at once and
cuts that comparator pulse short. The search restarts in any case.

The calibration at tt with +10 uA is shown below (run P1). Enable rises at
1 us and reset is released at 1.53 us. The output starts at 199 mV, the sign is
taken at 6.5 us, and done rises at 17.0 us (16.0 us from enable) on sign 1
and magnitude 39 with 4.86 mV left.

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
(run S4).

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
     - 250.18, 500.34, 1000.7, 2001.3, 4002.7, 8005.4 nA
     - dac_mm
   * - Vos,ota
     - 0.00 mV
     - ota_mm
   * - Vos,cmp
     - -0.004 mV (bisection step 0.008 mV)
     - cmp
   * - Output noise density at 500 kHz
     - 38.78 nV/rtHz
     - model_amp
   * - Noise bandwidth at the comparator
     - 27.24 MHz
     - model_amp
   * - rms of vn
     - 202 uV
     - model_amp

8.3 Agreement with the transistors
----------------------------------

At tt without mismatch the model's search and the whole-circuit calibration
give the codes below (run S4). The model decides without vn here, because the
transistor transient is noiseless. At 0 uA both end on magnitude 0, which
counts as equal whatever the sign.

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
     - 0 (sign 0)
     - 0 LSB
   * - +5 uA
     - +19
     - +19
     - 0 LSB
   * - +10 uA
     - +39
     - +39
     - 0 LSB

8.4 Forecasts
-------------

``make forecast`` draws 10^4 parts on a fixed seed (20261220). Each part takes
a leakage current uniform over -10 to +10 uA, its OTA and comparator offsets
from normal distributions fitted to 20 mismatch samples of the block benches,
and its six bit currents from their joint normal distribution, so that a
shared bias error moves every bit together. Each decision draws its own vn.
The results are given in the table below (run P1).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Forecast
     - Value
   * - Parts within 25 mV after trim
     - 100% of 10^4
   * - Largest residual
     - 8.84 mV
   * - 99th percentile of the residual magnitude
     - 7.12 mV
   * - Largest magnitude used
     - 42
   * - sigma of Vos,ota (input) and Vos,cmp, 20 samples
     - 1.08 mV and 1.45 mV
   * - Smallest input current for 11 dB SNR in 1.28 MHz, tt
     - 7.81 nA rms
   * - The same at the fast corner, from the noise row (2.28 pA/rtHz)
     - 9.15 nA rms

The sensitivity takes the density at 500 kHz as flat across the channel and
11 dB as the SNR that the reader needs for FM0 with ASK (Design and
Integration of A Single-chip CMOS Transceiver for Passive UHF RFID Readers,
section 2.3.2). ngspice has no periodic noise analysis, so the noise that the
clocked comparator sees is an estimate from .noise, and the comparator's own
noise is left out.

The residual after trim and the final code across the whole DAC range, without
mismatch or noise, are shown below (run P1). The residual is a sawtooth of one
LSB (5 mV) that keeps the sign's polarity, and leaves the range past the full
scale of 15.76 uA.

.. image:: plots/residual.png

8.5 Whole circuit under mismatch
--------------------------------

``make cal-mismatch`` runs the whole-circuit calibration at tt and +10 uA on 8
mismatch samples and sets the model's forecast at the same current beside it
(run M1). It is kept out of CI.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at +10 uA
     - Transistors, 8 samples
     - Model, 10^4 parts
   * - Mean residual
     - 2.76 mV
     - 2.60 mV
   * - sigma of the residual
     - 0.95 mV
     - 2.06 mV
   * - Largest residual
     - 3.97 mV
     - 9.83 mV
   * - Final codes
     - +37 to +41
     - +36 to +42 (1st to 99th percentile)

The eight samples lie inside the model's spread. The model's sigma is about
twice the transistors', which 8 samples can neither confirm nor rule out.

9. Calibration logic
====================

The state machine has three views besides its run inside ngspice. The
self-checking testbench (``tb/thule_null_cal_tb.sv``, bench ``logic``) drives
it with a comparator that follows the model's equation, with the parameters
and final codes that ``make cases`` writes to ``tests/cases/logic_cases.txt``.
Its comparator resolves only on a rising clk while cmp_en is high, drives cmp
5 ns later and starts unknown. The 258 test currents sit a third of an LSB
either side of every code boundary and past both full-scale ends, and the
cases cycle through the orders of en and rst_n. Run S4 gave 309 calibrations
and 0 failures.

The reset test (``tb/thule_null_cal_reset_tb.sv``, bench ``reset``) starts in
Icarus from unknown state, releases reset in both orders of en and rst_n and
runs a whole calibration each time. Run S4 found no unknown output, no unknown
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

The core (tia_core) is drawn by a Magic script (``layout/tia_core.tcl``) that
places the kit's own device generators. It is mirror-symmetric about a
vertical axis, with the input pair as a two-by-two common centroid in a guard
ring, and the eight Rf segments interdigitated with a dummy at each end. Run T2
found zero DRC errors in KLayout's deck and in Magic's full rules and an LVS
match. The core is 65 x 219.1 um (14242 um2) and carries 1047 fF of extracted
wiring.

.. image:: tia_core_layout.png

11. Planted faults
==================

The configuration holds four planted faults, each a patch under
``tests/faults/`` that sign-off applies to a copy. They are given in the table
below, and run S4 caught all four.

.. list-table::
   :header-rows: 1
   :widths: 32 38 30

   * - Fault
     - Slip
     - Caught by
   * - bias_ota_mirror
     - OTA branch of the bias mirror at a tenth
     - noise
   * - comparator_output_before_latch
     - comparator output inverter fed from the StrongARM stage ahead of
       the SR latch
     - model_agreement
   * - cal_cmp_en_rising_edge
     - cmp_en launched on the rising edge of clk
     - logic_bench
   * - layout_rf_segment_swapped
     - one Rf segment drawn on the wrong side
     - LVS of tia_core (run T2)

12. Runs
========

The figures of this datasheet come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command
   * - S4
     - ``signoff run signoff/thule_null.toml`` in CI on a clean clone
   * - T2
     - ``signoff run signoff/tia_core.toml`` in the same CI run
   * - P1
     - ``make plots``, which runs ``make forecast`` and the ac, stab and
       cal benches, on commit f45db0a, whose circuits, benches and model
       are those of run S4
   * - M1
     - ``make cal-mismatch`` on commit f45db0a

The plots are generated by ``python/plots.py`` from the runs of ``make
plots``, and the layout picture by ``layout/tia_core_png.py``.
