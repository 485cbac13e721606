.. ===========================================================================
.. design_review.rst       design-review findings and their coverage
.. ===========================================================================

=====================================
thule-null design review
=====================================

1. Findings on the architecture
===============================

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. The table below keeps each
finding with its failing case, its severity, the fix taken into the design and
the run or row of ``signoff/thule_null.toml`` that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Reset released at 0.5 us and enable at 16 us: the search runs on an
       unpowered amplifier, clears every bit and leaves 517 mV at +10 uA
       with done high.
     - serious
     - The state machine resets on rst_n AND en, asserted at once and
       released through a two-flop synchronizer.
     - Rows ``dr1_reset_first_offset`` and ``dr1_reset_first_done`` (cal
       bench, typical, +10 uA, reset 15 us before enable). Row
       ``logic_bench`` runs the other orders of en and rst_n.
   * - DR-2
     - A CM loop crossing at the differential crossing with its mirror pole
       at three times that keeps about 46 degrees.
     - serious
     - The CM loop crosses at no more than half the differential crossing,
       with the DDA mirror pole at least five times above it.
     - Row ``phase_margin`` takes the worse loop; row ``dr2_cm_phase_margin``
       holds the CM margin at every corner, and the stab bench prints both
       crossings.
   * - DR-3
     - cmp_en falling just after the sampling edge gives a 1 to 3 ns second
       comparator clock pulse and an extra kickback.
     - minor
     - cmp_en is launched on the falling edge of clk.
     - Rows ``dr3_clock_pulses`` (exactly 7) and ``dr3_shortest_pulse``
       (at least 100 ns) on every cal run.
   * - DR-4
     - A DAC sink at gm/Id of 4 given 0.35 V of headroom sits in triode at
       the slow corner.
     - minor
     - 0.50 V for the sink, 0.15 V for the cascode, 0.05 V for the switch.
     - dac_probe bench, ``dac_sink_headroom_mv`` at every corner, inputs at
       0.88 and 0.90 V.
   * - DR-5
     - Two stacked PMOS diodes need 1.78 V at the slow corner, and an
       nfet_01v8 DDA leaves its tail 0.16 V.
     - minor
     - Wide-swing tree with one PMOS diode a branch, nfet_01v8_lvt DDA pairs.
     - bias bench, ``bias_headroom_mv``; headroom bench,
       ``cmfb_headroom_mv``.
   * - DR-6
     - A reset release at 1.5 us falls on a rising clock edge.
     - minor
     - The synchronizer of DR-1, and the cal bench releases reset at 1.53 us.
     - cal bench, and the recovery and removal checks on the synchronized
       reset in the flow's slack rows.
   * - DR-7
     - Fault reruns push the sign-off run near 30 minutes.
     - minor
     - Circuit faults aim at short AC rows, the transient spans 23 us.
     - Per-run times in the sign-off logs.
   * - DR-8
     - At the fast corner a 300/0.35 um second stage leaves the stage-1
       loads 0.10 V and they fall into triode.
     - serious
     - Second stage at L of 0.5 um or more, loads at vdsat of 0.15 V or less.
     - Row ``dr8_ota_headroom`` (smallest vds - vdsat of the OTA from a
       transient after enable, every corner); rows ``transimpedance_min`` and
       ``noise`` at fast.
   * - DR-9
     - The OTA and an offset-binary DAC leave the noise row 0.2 pA/rtHz.
     - minor
     - Sign-and-magnitude DAC with unused units dumped to vdd.
     - Row ``noise`` at every corner, DAC at mid-code.
   * - DR-10
     - A 1/0.15 um DAC switch saturates at the slow corner.
     - minor
     - Switches sized to keep their drop under 50 mV at the slow corner,
       where the ON switch sits in weak inversion (DR-25).
     - dac_probe bench, ``dac_switch_vds_mv``; psrr_code bench at magnitude
       40.
   * - DR-11
     - A dac_bridge drives 1.0 V for a one; an L = 20 um nfet_01v8 fails the
       operating point at ss.
     - minor
     - Every bridge sets out_high to vdd and its edges; long devices are
       stacks of L of 19 um or less.
     - cal bench at every corner, ``logic_supply_ua`` in its log.

2. Findings of the second review
================================

A second reading of the plan raised two more cases. Both held for the plan and
are entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The DAC gate line of 20 to 40 pF charges from 0 V through one bias
       branch and is 0.2 uA short at the first magnitude decision, so bit 5
       is kept wrongly at 7.1 uA of leakage. The test currents of the
       specification do not show it.
     - serious
     - The sink line is kept small (12.6 pF, units of three 0.45/15 um
       segments) and the whole 10 uA bias charges it, so the bit-5 error
       falls below 25 nA about 2.2 us after enable at the fast corner and
       is 0.94 nA at 5 us (run S1).
     - Row ``dac_settling`` (dac bench, bit-5 current within 0.1 LSB of final
       5 us after enable, every corner).
   * - R2-2
     - The rows that the specification judges on the extracted core pass on
       the schematic while the drawn core could differ.
     - serious
     - The core is drawn in Magic and signed off in its own configuration
       of kind analog, and every bench of the whole circuit loads its
       extracted netlist. The headroom rows (DR-5, DR-8) read device
       parameters by name, so their bench places the schematic core, whose
       operating point the capacitance-only extraction leaves unchanged.
     - ``signoff/tia_core.toml`` (run T1); rows ``transimpedance_min``,
       ``transimpedance_max``, ``noise``, ``phase_margin``,
       ``supply_gain`` and ``thd`` on the extracted core (run S3).

3. Findings on the layout, model and logic plan
===============================================

The plan for the layout, the model and the logic views was reviewed in the
same way before any of them was built. The table below keeps each finding
with the run or row that covers it. Runs S3 and T1 were the CI runs of the
first drawn core. The README's results now give runs S5 and T3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - One 20 kOhm Rf in the schematic cannot match four drawn segments
       within 1%, and four quarter-length segments add six heads
       (+0.62 dB), which takes the slow side past 88 dBOhm.
     - serious
     - tia_core writes each Rf as the four res_high_po_1p41 segments that
       are drawn (l = 20.62 um, heads included), and the drawn straps are
       wide.
     - LVS of tia_core (run T1); rows ``transimpedance_min`` and
       ``transimpedance_max`` on the extracted core at every corner
       (run S3); ``core_transimpedance_min`` (run T1).
   * - DR-13
     - A logic bench whose comparator follows only the code passes with
       cmp_en stuck low, launched on the rising edge or decided on the
       firing edge.
     - serious
     - The bench's comparator resolves only on a rising clk while cmp_en is
       high, and the bench counts enabled edges and cmp_en changes while
       clk is high.
     - Row ``logic_bench`` (bench ``logic``), and the planted fault
       ``cal_cmp_en_rising_edge``, caught by that row.
   * - DR-14
     - A reset test passes a wait counter left out of reset, because
       Icarus holds it unknown and the outputs stay a known 0.
     - serious
     - The reset test releases reset in both orders, runs a whole
       calibration and fails on any unknown state register after the
       first clock edge.
     - Row ``logic_reset`` (bench ``reset``), which also fails on an
       unknown register and on done away from 60 clocks.
   * - DR-15
     - With the core drawn, a schematic slip inside tia_ota reaches no
       bench, and a slip in both views is only an LVS failure.
     - serious
     - Planted circuit faults go into blocks that stay schematic.
     - The fault ``bias_ota_mirror`` (tia_bias, OTA branch of the mirror
       at a tenth) is caught by the ``noise`` row with the extracted core
       in place (run S3).
   * - DR-16
     - An AC fault cannot move the model's code, because Zt cancels at
       typical without mismatch.
     - serious
     - The model's fault is a dynamic slip or a comparator offset in a
       schematic block.
     - The fault ``comparator_output_before_latch`` (tia_comparator output
       taken ahead of the SR latch, which the offset deck does not see) is
       caught by ``model_agreement``.
   * - DR-17
     - A MIM written in the order of the feedback path puts its bottom
       plate on the virtual ground and fails LVS.
     - minor
     - Cf is written (inp, outm) and (inm, outp), and each Cc puts its
       nulling-resistor node first.
     - LVS of tia_core (run T1).
   * - DR-18
     - A 20 to 40 pF DAC gate line takes 4.6 to 9.1 us to settle to
       0.1 LSB, past the 16-clock wait.
     - minor
     - Handled in the first cut (finding R2-1).
     - Row ``dac_settling``, every corner (run S3).
   * - DR-19
     - A test current exactly on a code boundary is decided either way by
       independent noise draws in the model and the bench.
     - minor
     - The logic bench has no noise term, and its currents sit a third of
       an LSB either side of boundaries.
     - Row ``logic_bench``, with the case file that the model writes
       (``make cases``).

4. Findings on the drawn leaves, standby and tracking
=====================================================

The plan to draw the comparator, the bias tree and the DAC, to repair the
standby current and to add a tracking mode was reviewed in the same way, and
the built circuit was read and simulated at tt, slow and fast as a review
does. The table below keeps each finding with the run or row that covers it.
Runs S5, T3, K1 and B1 are named in the README's results. DR-25 and the
DAC's part of DR-22 were built with the drawn DAC (run S7), and DR-21 with the
tracking mode (run S8).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-20
     - With en falling after a calibration the circuit draws 82.8 uA at tt,
       with outp and outm near vdd, because ib_ota and ib_cmfb drain slowly
       and M7 and M8 drive the outputs high. The bench's reference was
       counted in the supply current.
     - serious
     - tia_bias pulls ib_ota, ib_cmfb and ib_dac to vss while en is low,
       and tia_ota holds its second-stage gates at vdd (an en pin on
       tia_ota and tia_core). The standby bench feeds the reference from
       its own source and prints it apart, with the output common mode.
     - Rows ``standby_current`` (tt, slow) and ``standby_current_fast``
       (standby bench, run S5).
   * - DR-21
     - A tracking check that reads the output passes with a dead loop: at
       fast a +1.5 uA step is 26.5 mV, and a residual of -4.4 mV leaves
       the output inside 25 mV with no step at all.
     - serious
     - The track bench runs at +10 uA, whose residual has the step's
       polarity, and its figure is the signed code 12 us after done less
       the code at done, so a dead or reversed loop prints 0 or less.
     - Row ``tracking_code_change`` (track bench, at least +2 and at most
       +3, every corner, run S8). The logic bench's tracking cases and the
       planted fault ``track_vote_inverted`` cover the loop's logic.
   * - DR-22
     - Benches that probe devices by name lose them once a leaf is drawn,
       because the extraction renumbers devices.
     - serious
     - ``make netlist`` writes tia_bias under the name
       tia_bias_schematic, which the bias bench places for its probes.
       The headroom bench places the OTA and CMFB schematics, which are
       not listed cells. tia_dac is written as tia_dac_schematic for the
       dac_probe bench (headroom, switch drop, dump current), and the dac
       bench, which reads only the pins, places the extracted DAC.
     - Row ``dr5_bias_headroom`` with tia_bias drawn (run S5), rows
       ``dr4_dac_sink_headroom`` and ``dr10_dac_switch_vds`` with tia_dac
       drawn (run S7).
   * - DR-23
     - The run time of the drawn leaves and the tracking deck was not
       budgeted.
     - serious
     - The first calibration with the comparator, the bias tree and the
       buffers extracted was timed, and each bench's minutes leave room
       for a host three times slower. With the DAC drawn as well, the
       whole-circuit transients use the KLU solver, the tracking deck
       too, which spans 29.5 us.
     - CI time in the README (runs S5, S7 and S8).
   * - DR-24
     - An A B B A comparator row cannot mirror its routes, which gives
       about 10 mV of offset.
     - serious
     - The input pair is a two-by-two cross-coupled quad (M1 M2 over M2
       M1), and every route of one integration node mirrors its twin.
     - Row ``comparator_decision`` on the extracted comparator (run K1).
   * - DR-25
     - At slow with the inputs at 0.90 V the bit 0 to 2 switches of the
       DAC drop 50.2, 49.5 and 47.7 mV, and the bench holds 0.88 V only.
     - minor
     - Wider bit 0 to 2 switches and a 0.90 V case in the DAC bench.
       Bits 0 to 2 now take 2, 3 and 5 um.
     - Rows ``dr4_dac_sink_headroom`` and ``dr10_dac_switch_vds`` at 0.88
       and 0.90 V (dac_probe bench, run S7).
   * - DR-26
     - At slow with +/-25 uA in, a CMFB sink is in triode and the output
       common mode rises 13.8 mV.
     - minor
     - Sinks of 18/1 um, the diode trimmed to 11.3/1 um for the static
       output common mode.
     - Rows ``dr26_ota_headroom_signal`` and ``dr26_cmfb_headroom_signal``
       (headroom bench, +/-25 uA, every corner), and ``cm_startup``
       (run S5).
   * - DR-27
     - The bias bench loaded its outputs with nfet_01v8_lvt diodes, not the
       blocks' own.
     - minor
     - The bias bench loads ib_ota and ib_cmfb with the nfet_01v8 diodes of
       tia_ota and tia_cmfb, and ib_dac with a whole tia_dac at code zero.
     - Row ``dr5_bias_headroom`` (run S5).
   * - DR-28
     - cmc couples 4.38 fF to n1m and 2.95 fF to n1p, and dump 0.48 fF and
       1.96 fF, which turns the CM correction into a differential error.
     - minor
     - cmc and dump each run as a mirrored pair of trunks, with two short
       mirrored strips at the CM diodes. The couplings are now 3.74 and
       3.76 fF for cmc and 2.17 and 2.18 fF for dump.
     - Row ``supply_gain`` and its mismatch row (run S5, against run S4).
   * - DR-29
     - Sizing notes disagreed with the devices.
     - minor
     - The CMFB pair's note gives moderate inversion, and the load notes
       give 62 uA in each CM load, 31 uA in the CMFB diode and 36 uA in
       each fixed load.
     - Read in the schematics.

The minor findings that the plan took in are built as follows. The bias
tree's output copies are PMOS, interdigitated with the diodes M3 and M4 that
they mirror (run B1). clk_gated is labelled on metal in the comparator's top
cell, and the calibration bench probes it on the extracted block (run S5).
bias_output_error holds each output at 0.4 V and at 1.1 V (run B1). The DAC's
units are nfet_01v8_lvt and its dummy strips tie their inner nodes to vss
(run D1). track passes a two-flop synchronizer of its own (row
``logic_bench``, run S8), and the datasheet's section on tracking states that
the reader raises track only on unmodulated carrier while no tag replies.

5. Findings on the DAC at the nulling code, the reference input and the macro
=============================================================================

The landed design was run at the code that nulls the leakage, and the plan's
sections on the DAC's gate filter, the reference input and the drawn macro
were reviewed in the same way. The table below keeps each finding with the run
or row that covers it. Run S6 is named in the README's results. DR-30, DR-32
to DR-35 and DR-40 belong to the reference input and the drawn macro, and are
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-30
     - With en low the bias tree still sinks the whole 10 uA reference.
     - minor
     - The reference path opens while en is low, and every bench feeds
       ibias through one reference model.
     - Not built yet (reference input).
   * - DR-31
     - With the code at magnitude 40 against +10 uA the input noise at
       500 kHz is 3.32, 3.09 and 3.57 pA/rtHz at tt, slow and fast. About
       65% of the output noise power comes from the bias tree, which the
       40 replica units copy onto the units' gate line.
     - serious
     - A res_high_po of 3000/0.35 um (3.3 MOhm at tt) between the
       replica's gate and the magnitude units' gates, bypassed by a
       transmission gate until done rises. done is a pin of tia_dac and of the analog top.
     - Row ``noise_code`` (noise_code bench, magnitude 40 of each sign,
       every corner) and the fault ``dac_bypass_stuck`` (run S7).
   * - DR-32
     - A series switch at the reference pin works as a source follower at
       slow.
     - serious
     - A wide nfet_01v8 or matched switches at the vss end, chosen by the
       rows.
     - Not built yet (reference input).
   * - DR-33
     - With the macro body listed, the calibration's probe and the model
       bench lose their paths.
     - serious
     - Every whole-circuit deck places the macro body itself.
     - Not built yet (drawn macro).
   * - DR-34
     - The macro's GDS does not depend on the leaves' GDS.
     - serious
     - The four leaf GDS are prerequisites of the macro's GDS.
     - Not built yet (drawn macro).
   * - DR-35
     - The route budgets cannot be read from a flat extraction, and the
       mirrored pairs are unequal.
     - minor
     - A hierarchical extraction for the routes, and a meander on the
       shorter member of each pair.
     - Not built yet (drawn macro).
   * - DR-36
     - At magnitude 40 the decoders hold the ON switches' gates at vdd, so
       their gate capacitance couples the supply into one input. The supply
       gain is -44.0, -41.5 and -44.9 dB at tt, slow and fast, and -40.7,
       -38.7 and -41.5 dB at magnitude 63.
     - serious
     - The NOR gates that drive the switch gates take their supply from an
       RC filter of 200 kOhm and 8 pF (100 kHz). Shorted dummy switches on
       the opposite input were tried first and failed at slow, as
       "thule-null design failures" records.
     - Rows ``supply_gain_code_pos`` and ``supply_gain_code_neg``
       (magnitude 40) and ``supply_gain_code63_pos`` and
       ``supply_gain_code63_neg`` (magnitude 63), each at most -40 dB at
       every corner (psrr_code bench, run S6).
   * - DR-37
     - A minimal nfet_01v8 bypass turns itself off at slow, where the gate
       line sits near 0.96 V, and the calibration ends on magnitude 62.
     - serious
     - The bypass is a transmission gate, pfet_01v8_lvt and nfet_01v8_lvt
       of 1/0.35 um, so the PMOS carries the line at slow.
     - Rows ``residual_drift`` and ``residual_drift_typical`` (cal bench,
       every test current) and ``dac_settling`` at slow (run S6).
   * - DR-38
     - No row showed the step that the bypass's charge leaves on the
       filtered line.
     - minor
     - The DAC bench holds magnitude 63, raises done and reads the step of
       the current sunk from inp.
     - Row ``dac_done_step`` (dac bench, every corner, run S6).
   * - DR-39
     - The filter raises the noise at the bottom of the band, and its R was
       sized on the wrong capacitance.
     - minor
     - R sized for a corner below 10 kHz at fast on the schematic's gate
       capacitance. The noise at 10 kHz, 40 kHz and 500 kHz and the
       integrated figure are recorded against the nulled leakage.
     - ``make noise-record`` and the forecast's sensitivity at the code
       (datasheet, section 5).
   * - DR-40
     - The macro's pin list lacked done.
     - minor
     - done on the macro's south edge and in the integration table.
     - Not built yet (drawn macro). done is a pin of the SPICE top.
