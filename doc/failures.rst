.. ===========================================================================
.. failures.rst            design failures met, with cause and fix
.. ===========================================================================

=====================================
thule-null design failures
=====================================

Each design failure met while building thule-null is kept below, with its
symptom, its cause and the fix. A limit still missed after three recorded
attempts stays in ``signoff/pending`` with its best figure.

1. First-cut transistor level
=============================

The failures below were met on the first cut of the leaf cells and the top,
in block benches and in ``signoff sim`` runs at the three locked corners.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Symptom
     - Cause
     - Fix
   * - tia_cmfb
     - BSIM4 stops with "Pclm is not positive" for an nfet_01v8_lvt of
       4/1 um.
     - L = 1 um sits on a model bin edge.
     - L of 1.5 um.
   * - tia_cmfb
     - Output common mode 100 mV high at tt.
     - The degenerated DDA was too weak to absorb the mismatch between the
       load currents of the OTA.
     - Stronger pairs (16/1.5 um with 10 kOhm), lower-vdsat bias mirrors and
       a new fixed-load ratio. The CM error is now within 13 mV at the three
       corners.
   * - tia_ota
     - At fast, a 400/0.5 um second stage left the stage-1 loads 14 mV into
       triode and the output CM 57 mV off (finding DR-8 again).
     - That stage runs in weak inversion at fast, so its Vsg fell to 0.23 V.
     - 120/0.5 um, Vsg 0.34 V, at least 107 mV of load headroom.
   * - noise bench
     - The noise run gave no data.
     - A ``save`` before ``noise`` empties the noise plot.
     - The noise analysis runs first, and the vectors are read unindexed.
   * - measure.thd
     - Wrong THD on some records.
     - The fundamental estimate was 0.2% off and leaked energy into other
       bins.
     - Hann-window interpolation and at least three periods.
   * - thd bench
     - 276 s a run once the real DAC was in.
     - A 1 ns step over 35 us.
     - 5 ns steps, one period to settle and four analysed, same result in
       37 s.
   * - tia_comparator
     - pfet_01v8_lvt at L = 0.15 um stops ngspice with "could not find a
       valid modelname".
     - That device has no model below L = 0.35 um.
     - Every PMOS is 0.35 um or longer.
   * - tia_comparator
     - 7.2 mV of hysteresis, and a +/-0.5 mV input did not toggle the output.
     - The SR latch loaded the StrongARM nodes by its own state.
     - Equal inverters on both latch nodes ahead of a NOR latch.
   * - tia_comparator
     - Offset sigma of 2.16 mV over 20 seeds, above the 2 mV target.
     - Input pair of 8/1 um and latch devices of 2/0.5 um.
     - Pair of 16/1 um and latch of 4/0.5 um, sigma 1.45 mV.
   * - tia_comparator
     - 1.66 uA idle at fast.
     - Each off 1/0.35 um pfet_01v8_lvt of the logic leaks 0.42 uA at ff,
       85 C.
     - Logic PMOS at L = 1 um, 34 nA idle.
   * - cosim build
     - vlnggen wrote a hidden library file.
     - It names the library after its first ``.v`` argument.
     - The wrapper is linked in as a ``.v`` file.
   * - tia_dac
     - BSIM4 stops at ss for an nfet_01v8 of 0.42/19 um.
     - The model's Pclm turns negative at that size and corner, so the limit
       of 19 um is one step too long.
     - Sinks are stacks of 15 um segments.
   * - tia_dac
     - Units scaled by fingers gave "could not find a valid modelname".
     - W/nf rounded just below the 0.42 um bin edge.
     - 0.45 um fingers.
   * - tia_dac
     - Bit 0 2% off at the corners (0.1 LSB of DNL at slow).
     - nf = 1 and nf = 32 devices carry different currents a finger.
     - Every unit is a separate, identical nf = 1 instance.
   * - tia_dac
     - 120 mV across a switch at slow.
     - Narrow lvt switches with their source at 0.88 V have little overdrive
       at 1.62 V.
     - Switches 2.4 to 5 times wider, 36 mV.
   * - tia_bias, tia_dac
     - Bias outputs 2.7% low at fast, and the DAC logic leaked about 5 uA.
     - pfet_01v8_lvt of L = 0.35 um leak 0.2 to 0.6 uA each at 85 C.
     - Pull-ups of 0.42/4 um and logic PMOS at L = 1 um.
   * - tia_bias
     - 38 mV of headroom on the PMOS cascode at fast.
     - The wide-swing stack must fit inside the top device's Vsg, which
       shrinks at fast.
     - Top devices 24/4 um, cascodes 48/1 um and a 23 kOhm resistor, 85 mV.
   * - tia_dac
     - Code steps kicked the sink line by 2 mV, 0.9% of error 0.3 us later.
     - A unit node swings 0.5 V and couples through the cascode gate-drain
       capacitance.
     - Cascodes of 2 um a unit (12 kOhm resistor for the headroom).
   * - dac bench
     - Input currents alternated by 0.65 uA every time step.
     - Trapezoidal ringing on the ideal sources that hold the inputs.
     - Gear integration in that deck.

2. Core layout and mismatch
===========================

The failures below were met while drawing tia_core in Magic, in DRC and LVS
runs of ``signoff/tia_core.toml``, and in the mismatch block benches at
typical.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Symptom
     - Cause
     - Fix
   * - tia_ota
     - The Miller caps of 31 x 31 um could not be drawn ("Capacitor width
       must be <= 30.0").
     - The kit's MIM generator stops at 30 um a side.
     - Each Cc is two units of 21.92 x 21.92 um (m = 2), drawn stacked and
       strapped. Cc moves by -0.07% at typical.
   * - tia_core layout
     - LVS found 6 MIMs against 4, with loose top plates, and inp in two
       pieces.
     - The metal4 strap between the two Cc units stopped 0.075 um short of
       the lower plate, and the inp metal3 trunk had a gap.
     - Both lengthened.
   * - tia_core layout
     - 49 Magic LU.2 errors (n diffusion over 15 um from a p tap).
     - The lower band had no substrate taps.
     - P-tap rings on vss around the CMFB rows and the OTA sink row, with
       the CMFB resistors outside the ring.
   * - tia_core layout
     - 1048 Magic via.5a and via.4a errors.
     - Via1 on the 0.23 um source and drain strips lacked the directional
       metal1 overlap.
     - A 0.26 x 0.4 um metal1 pad at each via.
   * - tia_core layout
     - KLayout capm.2b_a (6) and Magic capm.11 (50) errors.
     - The inp and inm trunks ran within 1.1 um of the Cc and Cf bottom
       plates.
     - Trunks moved out to x = +/-30.6 um and stopped 1.7 um below Cf.
   * - tia_ota
     - On the first extracted core the OTA offset was 5.51 mV at 3 sigma
       over 20 samples (sigma 1.74 mV), against the 5 mV of the DAC range
       budget. The schematic gave 4.54 mV.
     - Trial runs that grew one group at a time showed the input pair and
       the stage-1 loads each near 1 mV of sigma, with 60 and 9.5 to 15 um2
       of area.
     - Input pair 168/0.7 um and loads 26.6/0.7 and 42/0.7 um, twice the
       area at the same W/L. 2.84 mV at 3 sigma on the redrawn core
       (sigma 0.86 mV), and 3.38 mV in run S3 after the second-stage
       change of section 3.
   * - tia_cmfb
     - With the longer OTA loads the output common mode sat 130 mV above
       vcm.
     - The CM diode at L = 0.5 um no longer matched the CM loads at
       0.7 um, so the mirror ratio moved past what the DDA could correct.
     - CM and dummy diodes at 21/0.7 um. The output common mode of the
       ota_mm bench is now 895 to 910 mV at the three corners.
   * - dac_mm bench
     - ngspice stopped with "&high: no such variable".
     - The logic level was kept with ``let`` after the first operating
       point, so it lived only in that point's plot.
     - It is kept with ``set``.

3. Crossed corners and output common mode
=========================================

The failures below were met at the crossed corners of
``corners/crossed.toml`` and in the cm_startup and ota_mm benches at the
locked corners. Trial figures come from ``signoff sim`` of one bench at each
corner without mismatch, on the schematic core of a working copy.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Symptom
     - Cause
     - Fix
   * - tia_bias
     - Run C1 of ``make crossed`` gave a bias headroom of 41.0 mV at X4
       (ff, 1.98 V, 85 C, high resistors) against at least 50 mV.
     - The Vsd of cascode M4 is its own Vsg less the drop of R2. Fast
       devices give the smallest Vsg and high resistors the largest drop.
     - R2 from 22 to 19 um. 70.4 mV at X4, 68.5 mV at fast.
   * - tia_ota
     - The output common mode rested 10.6 mV from vcm at fast on the
       schematic core and 11.4 mV at X4, outside the 10 mV band of row
       ``cm_startup``, and 5.9 mV below it at slow.
     - The stage-1 loads sit at the Vsg of the 120/0.5 um second stage
       (0.34 V at ff) while their diodes sit at their own Vsg (0.47 V), so
       channel-length modulation moves the mirror ratio with the corner.
       The degenerated DDA makes up the ratio error at about 8 mV of output
       common mode for each uA of CMFB diode current.
     - Attempt 1: second stage at 105/0.7 um, the loads' current density
       and L. The spread over the corners fell to 4.8 mV, but every corner
       moved low, to -13.5 mV at tt.
   * - tia_ota
     - After attempt 1 the common mode sat 11 to 16 mV below vcm at all
       three corners.
     - The fixed load now carried more than its share, so the CM load had
       to carry less than twice the balanced CMFB diode current.
     - Attempt 2: fixed loads M3 and M4 from 26.6 to 24.2 um. The ota_mm
       bench gives +0.8, -1.9 and +3.5 mV at tt, slow and fast, and -1.9
       to +5.1 mV at the four crossings.
   * - tia_ota
     - After attempt 2 the phase margin at fast fell from 67.2 to 59.9 deg
       and the DM gain margin from 24.2 to 18.5 dB.
     - The 105/0.7 um stage has less gm, so its output pole moved down
       toward the crossover while the nulling zero stayed put.
     - Nulling resistors from 2.5 to 5 um (0.85 to 1.43 kOhm). 67.3 deg
       and 28.7 dB at fast on the schematic core.

4. Model, logic views and flow
==============================

The failures below were met while the model bench, the logic bench, the reset
test and the flow script were brought up, each on its own bench with
``signoff sim`` at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Part
     - Symptom
     - Cause
     - Fix
   * - model bench
     - The noise deck printed no output density, and ngspice reported
       "no such vector onoise_spectrum" after a swept noise analysis.
     - After ``noise`` the current plot is the integrated one, which has
       no spectrum.
     - One swept noise analysis, ``setplot noise1`` before ``wrdata``, and
       the 500 kHz density read from the sweep.
   * - model bench
     - The whole-circuit calibration stopped on "unknown subckt"
       for the sky130_fd_sc_hd buffers of the logic outputs.
     - The sign-off netlist of a command bench holds only the listed
       cells, and the kit's standard cells are not among them.
     - The bench copies each standard cell that a deck places from the
       kit's netlist into that deck.
   * - logic bench
     - Icarus stopped at run time with "%cmp/u operand width mismatch".
     - A ``case`` statement on a string in the case-file reader.
     - if and else on string comparisons.
   * - reset test
     - 47 unknown outputs and 65 unknown registers on a design whose bits
       were all known.
     - Icarus 13 can return 1 from ``$isunknown`` of a concatenation.
     - The test checks the reduction XOR of each vector against x.
   * - flow
     - Detailed routing took 314 s over 27 iterations, stuck on a met3
       spacing error between the ``code[3]`` pin and a VSS via stack.
     - The default core margin of 1 um leaves the pins against the
       power ring.
     - CORE_MARGIN = 4. Routing converges in 4 iterations and 31 s.
   * - flow
     - KLayout's DRC ran on four threads.
     - The platform's deck sets ``threads(4)``.
     - The script gives the flow a copy with one thread through
       KLAYOUT_DRC_FILE.
   * - flow
     - The first slow Liberty was ss at 100 C.
     - The specification's slow corner is cold, and at 1.6 V the cold
       ss Liberty leaves 0.4 ns less setup slack on this block.
     - ss at 1.60 V and -40 C.

5. Power-down and the drawn comparator and bias tree
====================================================

The failures below were met while the enable was made to power every block
down, the CMFB was sized for signal swing, and the comparator and the bias
tree were drawn. Trial figures come from ``signoff sim`` of one bench at one
corner on the working tree, and layout failures from ``signoff extract`` and
``signoff run`` of each block's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Symptom
     - Cause
     - Fix
   * - thule_null
     - With en falling 1.5 us after done, the circuit drew 82.8 uA from vdd
       at tt and 101.6 uA at fast, with outp and outm near vdd.
     - en pulled only the bias tree's own gates. ib_ota and ib_cmfb drained
       slowly through their diodes, the stage-1 nodes fell and M7 and M8
       drove the outputs high, into Rf and the mixer.
     - tia_bias pulls ib_ota, ib_cmfb and ib_dac to vss while en is low
       (M19 to M21), and tia_ota holds n1m and n1p at vdd (MEN1, MEN2).
       The standby current is 0.022 uA at tt and 0.61 uA at fast.
   * - tia_cmfb
     - At slow with +25 uA in, the sink under the DDA device whose gate
       sits at the low output had vds - vdsat of -41.5 mV, in triode.
     - With that device nearly off, its sink takes its whole 15 uA through
       the 10 kOhm degeneration, which leaves it about 0.1 V against a
       vdsat of 149 mV at 6/2 um.
     - Sinks of 18/1 um (three fingers of 6/1). The margin is 25 mV at
       slow with +/-25 uA, and 182 mV at rest.
   * - tia_cmfb
     - With the wider sinks the output common mode settled 19 mV above
       vcm at tt and 23 mV at slow, and cm_startup failed on all six runs.
     - The sinks sit near 0.3 V against the diode's 0.7 V. At L = 1 um
       they lose about 6% of the 1.5 ratio, so the CM loads of the OTA
       take less than the tail asks.
     - The diode is trimmed to 11.3/1 um. The settled error is 1.2 mV at
       tt, 3.5 mV at slow and 4.0 mV at fast.
   * - tia_cmfb
     - A trim found with plain ngspice (11.1 um for a 0.3 mV error) gave
       -7.2 mV under signoff.
     - signoff runs ngspice with ngbehavior=hsa, which the trial runs
       lacked.
     - Trials use signoff's own start-up file. 11.3 um gives -1.1, +1.5 and
       -2.6 mV at tt, slow and fast.
   * - thule_null
     - The first whole calibration at tt with the comparator, the bias
       tree and the buffers extracted took 341 s on this host with other
       runs beside it, and CI was already over 30 minutes here.
     - The step cap of 2 ns, not the extraction: the same run with every
       new block as a schematic took 302 s beside the same load.
     - A step cap of 10 ns, with every clock and code edge a breakpoint.
       Every figure of the cal bench is unchanged to five digits, and the
       run takes 123 s.
   * - layout helpers
     - DRC via.5a at the gate vias of every device of L = 1 um, in the
       core, the comparator and the bias tree.
     - The helper halved l in Tcl, which divides the integer 1 to 0, so
       the vias sat on the poly edge. In the comparator the same slip made
       the input quad asymmetric.
     - The helper divides by 2.0. The GDS of every block is unchanged,
       because each script had given its lengths as 1.0.
   * - tia_core
     - Magic met2.5 and met2.4 at the source vias of MEN1 and MEN2.
     - The metal2 strap ended at the via centres.
     - A strap 0.4 um wide that runs 0.3 um past each via.
   * - tia_core
     - Mirrored trunks left cmc at 3.88 and 3.23 fF to n1m and n1p, and
       dump at 1.68 and 2.37 fF.
     - The CM diodes themselves sit one beside each first-stage trunk.
     - Two short mirrored metal3 strips over the diodes' outer drains.
       The couplings are now equal within 0.03 fF.
   * - tia_comparator
     - LVS counted 16 NMOS in the layout against 15, with one finger of M0
       left with an isolated gate.
     - On 0.15 um fingers the generator alternates top and bottom gate
       contacts, and the strap reached one side only.
     - M0 is two mirrored single-finger halves, which LVS merges.
   * - tia_comparator
     - The extracted comparator decided at -0.49 mV at first and at
       -1.0 mV after a change, against the 1 mV of comparator_decision.
     - About 4 mV of offset for each fF of imbalance on the drain and latch
       nodes: tail tracks beside one drain crossing, input crossings over
       the devices, and an uneven latch crossing.
     - Drain crossings between two tail tracks, input crossings below the
       quad, set crossing over the n-well with a vss shield under latm.
       The extracted offset is about -0.13 mV at tt.
   * - tia_comparator
     - DRC li.5, m1.4 and met1.4 at the ends of a tap stripe.
     - The ring helper drawn as a line leaves its end contacts outside li
       and m1.
     - A stripe of its own in the comparator's script.
   * - tia_comparator, tia_bias
     - DRC m1.6 on the unused gate pads of the 0.15 and 0.35 um devices.
     - The generator's pad is under the m1 minimum area.
     - Each such pad is widened along the row.
   * - tia_bias
     - An average whose window ran past the end of the transient printed
       -100 % as a figure in a trial of the block bench.
     - ngspice returns exactly 0 for such an average, not a failed measure.
     - The bench takes 0 as a failed measure.
   * - tia_comparator, tia_bias
     - Magic via.5a and via.4a at the gate vias of the 0.15 um switches.
     - The gate bar is as wide as the gate, narrower than the via.
     - An m1 pad under each such via.

6. DAC at the nulling code
==========================

The noise and the supply gain were first run with the code held where it
nulls the leakage, on the circuit as it stood before this repair (commit
58dd768, ``signoff sim`` of noise_code and psrr_code at each corner). The
input noise at 500 kHz with magnitude 40 against +10 uA was 3.32, 3.09 and
3.57 pA/rtHz at tt, slow and fast, against 1.95, 1.62 and 2.28 at mid-code.
At tt the bias tree gave about 65% of the output noise power of the devices
(its NMOS reference pair 52%, the PMOS mirror most of the rest), the core 23%
and the DAC's own units 12%. The supply gain at magnitude 40 was -44.0, -41.5
and -44.9 dB, and at magnitude 63 -40.7, -38.7 and -41.5 dB. The failures
below were met while the repair was designed, each from ``signoff sim`` of one
bench on the working tree.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Symptom
     - Cause
     - Fix
   * - tia_dac
     - Input noise at magnitude 40 over the 3 pA/rtHz of the noise row at
       tt and fast (3.32 and 3.57 pA/rtHz at 500 kHz).
     - The 40 replica units copy the bias tree's noise onto the gate line
       that the 63 magnitude units share, with a gain of 40/41 at
       magnitude 40.
     - A res_high_po of 3000/0.35 um (3.3 MOhm at tt, ten segments) from the
       replica's gate to the units' gates, 7.9 kHz at fast, shorted by a
       transmission gate until done rises. 2.14, 1.82 and 2.47 pA/rtHz.
   * - tia_dac
     - With shorted dummy switches on the opposite input, the supply gain
       at magnitude 40 reached -69 dB at tt and -71 dB at fast, but only
       -44.8 dB at slow, and -41.6 dB at magnitude 63.
     - At slow the ON switch sits in weak inversion (1.62 V on its gate,
       0.88 V at its drain), so the unit node follows the gate and its
       capacitance is charged from the input. A dummy with its channel
       shorted cannot mirror that. With the decoders fed from an ideal
       quiet rail the figure was -68 dB at slow.
     - The NOR gates that drive the switch gates take a filtered rail, and
       the dummies were removed.
   * - tia_dac
     - With a rail of 400 kOhm and 4 pF the largest switch drop at slow
       rose from 36.2 to 59.3 mV, over the 50 mV of dr10_dac_switch_vds.
     - The switch gates draw their charge from the rail at a code change,
       and the bench reads the drop 0.9 us after the full-scale step,
       while the dip has not yet recovered. In weak inversion the unit
       node follows the gate one for one.
     - 200 kOhm and 8 pF, the same 100 kHz corner with half the dip. The
       drop is 47.5 mV at slow, and the supply gain at most -60.6 dB at
       every corner.
   * - noise_code bench
     - The first run printed the 500 kHz figure but no figure at 10 kHz,
       40 kHz or over the band.
     - Each noise analysis opens new plots, and the plot names that the
       deck used to reach earlier results were wrong.
     - Each figure is echoed as soon as its analysis ends.

7. Drawn DAC
============

The failures below were met while the DAC was drawn in three parts (unit
array, gate-line filter with its bypass, bit slices) and joined into one
script. Each part was checked alone with ``signoff run --only drc,lvs`` of a
configuration that names only that part, and the joined block with
``signoff run signoff/tia_dac.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Symptom
     - Cause
     - Fix
   * - tia_dac array
     - LVS found 310 nfet_01v8 in the layout against 309 nfet_01v8_lvt in
       the schematic.
     - Poly painted over ndiff makes Magic's plain nfet. The strips are
       drawn from paint, so no generator adds the low-threshold implant.
     - The channels of every strip are painted as nmoslvt after the gate
       bars.
   * - tia_dac array
     - Magic's full rules gave 136 LU.2 errors (n-diffusion more than
       15 um from a p-tap), at the inner nodes of the strips.
     - A node between two 15 um gates is more than 15 um from any tap at
       the strip ends, whatever the ends hold.
     - A tap column stands in every gap between groups, and the magnitude
       group is split in two halves of 16 with a tap column between them.
       Each half's bars are contacted at its outer end.
   * - tia_dac array
     - LVS found one nfet_01v8_lvt more in the layout, gate on nsink_f,
       source and drain on vss.
     - The 64th cell of the magnitude rows is a dummy strip on the shared
       nsink_f bars. Its nodes are tied to vss, but its gate is not, so it
       is not a shorted dummy that LVS drops.
     - The schematic holds it as MDA, MDB and MDC (0.45/15 um, source and
       drain on vss), the gate load that it is.
   * - tia_dac filter
     - KLayout's m2.5 and Magic's met2.5 and via.5a rules failed at the
       vias where the bypass sources and drains rise to the m3 lines.
     - The m1 and m2 around each via1 were the width of the via, with no
       enclosure on two adjacent edges.
     - Each rise has an m1 pad and an m2 strip that enclose the via as
       the rules ask.
   * - tia_dac slices
     - Magic's LU.2 failed on the MOS capacitors of the driver rail, drawn
       as one row of 24 um fingers.
     - The middle of a 24 um finger is more than 15 um from the ring.
     - Two devices of four 12/10 um fingers with a tap line between them.
   * - dac_bypass_stuck fault
     - With the bypass NMOS's gate moved to done in the layout script, LVS
       found the gate on a net of its own.
     - The done track runs at the height of the PMOS gate's via, and the
       NMOS generator puts its gate via 15 nm lower, so the two tracks never
       met.
     - The patch extends the done track over the NMOS gate's via.
   * - CI run time
     - With the DAC extracted, CI took 34 min (spec 1153 s, faults 766 s),
       over the 30 minutes of the budget. A calibration ran about 30%
       longer than with the DAC schematic.
     - The extracted DAC holds 535 transistors against 415 in the
       schematic, because every finger of the cascodes and wide switches is
       a device of its own. The start-up deck capped its step at 1 ns
       (ngspice takes the print step as the cap when none is given), and the
       model bench ran its calibration only after its block decks, which put
       three calibrations in a row on the fault of the comparator.
     - The whole-circuit transients use the KLU solver (a calibration 26%
       faster, the same figures), the start-up deck caps its step at 10 ns
       as the calibration deck does (settle times within 0.5 ns), and the
       model bench runs its calibration beside its block decks. CI then took
       23 min 1 s (run S7).

8. Tracking mode
================

The failures below were met while the tracking mode was added to the state
machine and its testbenches, in Icarus runs of the logic bench and the reset
test.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Symptom
     - Cause
     - Fix
   * - logic bench
     - The first run with the tracking cases never ended, and
       ``run_bench.py`` stopped it at its 600 s limit.
     - The case that drops en while tracking waited Period/2 + 5 ns less
       the case's phase offset to reach the low phase of clk. Offsets past
       130 ns gave a negative delay, which Icarus takes as a very long one.
     - The wait is taken only when the offset lies in the high phase; a
       later offset is already in the low phase.
   * - logic bench
     - 7 changes of cmp_en while clk was high, in the tracking cases only.
     - Each case ended with the loop still running, and the next case
       asserted reset at its own phase offset, sometimes in a high phase
       with cmp_en high, where the reset clears cmp_en at once.
     - Each tracking case first lowers track and waits three clocks, so no
       decision is in flight when the reset is asserted.
