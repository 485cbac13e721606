# thule-null

thule-null is the I-channel input stage of the receive baseband of a UHF RFID
reader on SKY130. A fully differential transimpedance amplifier of 20 kOhm
(86 dBOhm) takes the current of the down-conversion mixer and is flat beyond
the widest reader channel of 1.28 MHz. At start-up a successive-approximation
state machine sets a signed 7-bit current DAC at the amplifier inputs, so that
the DC left by the reader's own carrier leakage, and the amplifier's own
offset, are removed before the next filter sees them. The IP shares the 1.8 V
rail with the CPU and the Gen-2 logic, so the trim current is sunk to ground by
cascoded NMOS sinks and every unit that the code does not need is dumped to
vdd. The supply current then does not change with the code, and mid-code puts
no DAC noise on the inputs. Once done rises, the gate line of the magnitude
units is low-pass filtered at about 8 kHz, and the gates of the switches that
steer the units are driven from a rail filtered at 100 kHz, so the DAC adds
little noise and little supply ripple at the code that the leakage sets.

## 1. Block diagram

The blocks are connected as shown below. Leaf cells are xschem schematics in
`xschem/`, the levels above are hand-written SPICE in `spice/`, and the state
machine is SystemVerilog in `rtl/`. The core, the DAC, the comparator and the
bias tree are drawn by Magic scripts in `layout/`.

```
 inp  o--+------> +-----------+ op_p ---- outp o--+--> tia_comparator --> cmp
         |        |  tia_ota  |                    |   (clock = clk AND cmp_en)
 inm  o--+------> +-----------+ op_m ---- outm o--+
         |             ^ CM part of the stage-1 loads      |
         |        tia_cmfb (DDA) <----------- outp, outm, vcm
         |        Rf || Cf, outm to inp and outp to inm (tia_core)
         +------- tia_dac (7-bit NMOS sinks) <-- code[6:0], done <-- thule_null_cal <-- cmp
 ibias o--> tia_bias (cascode mirror tree) --> every bias current, gated by en
```

## 2. Ports

The analog top `thule_null` (`spice/thule_null.spice`) has the ports below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inm | input | mixer current, amplifier virtual ground |
| outp, outm | output | differential output, common mode at vcm |
| vcm | input | output common-mode reference, 0.9 V |
| ibias | input | 10 uA reference current, sunk by the IP |
| en | input | enable, low powers every block down |
| code6 ... code0 | input | DAC code, code6 is the sign, code5 to code0 the magnitude |
| done | input | calibration done from the state machine, high puts the DAC's gate-line filter in |
| clk | input | 4 MHz comparator clock |
| cmp_en | input | comparator clock enable |
| cmp | output | 1 when outp was above outm |

The differential input current iin = i(inp) - i(inm) gives
v(outp) - v(outm) = +20 kOhm x iin. The DAC adds -(2 x sign - 1) x magnitude x 0.25 uA
to iin. The state machine `thule_null_cal` (`rtl/thule_null_cal.sv`) has the
ports below.

| Port | Direction | Function |
|---|---|---|
| clk | input | 4 MHz clock |
| rst_n | input | reset, active low |
| en | input | enable, low holds the state machine in reset |
| cmp | input | comparator decision |
| track | input | high after done lets the code follow the leakage |
| code[6:0] | output | DAC code, sign and magnitude |
| cmp_en | output | comparator clock enable, launched on the falling edge of clk |
| done | output | high once the trim is set |

It takes the sign from the untrimmed output, then sets magnitude bits 5 to 0
in turn and keeps each one while the comparator still agrees with the sign.
Its reset is rst_n AND en, released through a two-flop synchronizer, and done
rises 60 clocks (15 us) after the release. done reaches the DAC through a
sky130_fd_sc_hd__buf_2, as the code does, and en low clears it, so the
filter's bypass closes whenever the IP is disabled. While track is high after
done, the state machine takes one comparator decision every 8 clocks and steps
the signed code by one after two decisions the same way, so the code follows a
leakage that drifts by up to 62.5 nA/us. track passes two flops of its own.
The reader raises it only on unmodulated carrier while no tag replies, because
the loop dithers by one step (5 mV) at up to 125 kHz and a command's ASK pulse
would move the code (datasheet section 7.1).

## 3. Results

Every figure below was printed by one CI run of 2026-12-21 on a clean clone
of commit c990767, which took 25 min 13 s in all on the 8 cores of this host
(2.0 GHz). Run S8 is its `signoff run signoff/thule_null.toml`, whose spec
check took 742 s and fault check 661 s. The same run signed off tia_core,
tia_comparator, tia_bias and tia_dac with exactly the figures of runs T5, K3,
B3 and D1 (CI of commit 28907d8, the run of S7). All five ended SIGNOFF PASS
with `signoff/pending` empty. S8 printed every figure of S7 again, apart from
the new tracking row, the flow's slacks and the standby current, which is now
taken with the tracking loop running when en falls. The speed of this host
varies from run to run: the same work took 17 min 45 s to 28 min 43 s in the
CI runs of the drawn DAC. The datasheet, "thule-null datasheet", gives the
same figures with the model's forecasts and the main curves. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors
and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors
low). Calibration rows give the worst of the test currents -10, 0 and +10 uA
at each corner.

The source column gives each figure's netlist as signoff prints it. In every
whole-circuit run of S8 the four analog blocks (the core, the DAC, the
comparator and the bias tree) and the sky130_fd_sc_hd__buf_2 buffers of the
logic outputs are their layouts extracted for capacitance, which signoff
prints as "configured", and its notes name no block as simulated without an
extracted layout. "Layout" is a run of a drawn block alone in its own
configuration.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Offset after trim, -10, 0, +10 uA | within +/-25 mV | 4.88 mV | 0.33 mV | 3.78 mV | configured |
| Offset after trim, -3 and +5 uA | within +/-25 mV | -4.95 mV | | | configured |
| Offset before trim, +/-10 uA | reported | 199.4 mV | 219.1 mV | 176.7 mV | configured |
| Calibration done, from enable | at most 20 us | 16.0 us | 16.0 us | 16.0 us | configured |
| Power after calibration | at most 3 mW | 1.16 mW | | | configured |
| Transimpedance, lowest, 10 kHz to 1.3 MHz | at least 84 dBOhm | 85.78 | 86.49 | 84.82 | configured |
| Transimpedance, highest, 10 kHz to 1.3 MHz | at most 88 dBOhm | 86.00 | 86.81 | 84.94 | configured |
| Input noise at 500 kHz, DAC at mid-code | at most 3 pA/rtHz | 1.95 | 1.62 | 2.28 | configured |
| Phase margin, worse loop | at least 50 deg | 72.4 | 80.2 | 65.4 | configured |
| Supply gain at 1 MHz, no mismatch | at most -30 dB | -73.9 | -73.3 | -74.8 | configured |
| Supply gain at 1 MHz, 20 mismatch samples | at most -30 dB | -58.9 (worst) | | | configured |
| THD, 1 Vpp at 200 kHz (stretch) | at most -50 dB | -98.6 | | | configured |
| Model code less transistor code, five test currents | within +/-1 LSB | 0, and +1 at +10 uA | | | model and configured |
| Logic bench failures, 317 calibrations and 43 tracking cases | 0 | 0 | | | Icarus |
| Unknown outputs after reset, track low and high | 0 | 0 | | | Icarus |
| Routing, antenna and DRC violations of the flow | 0 | 0 | | | OpenROAD flow |
| Setup slack with recovery, 5% derate | at least 0 ns | | 116.8 ns | 118.6 ns | routed, slow and fast Liberty |
| Hold slack with removal, 5% derate | at least 0 ns | | 0.60 ns | 0.109 ns | routed, slow and fast Liberty |
| Core transimpedance, lowest (run T5) | at least 84 dBOhm | 85.78 | 86.48 | 84.81 | layout |
| DAC full scale, both signs (run D1) | 15.0 to 16.5 uA | 15.749 | 15.749 | 15.748 | layout |
| Comparator decision, +1 and -1 mV (run K3) | at most 100 ns | 3.29 ns | 4.29 ns | 2.75 ns | layout |
| Bias output error, 0.4 and 1.1 V (run B3) | within +/-5% | +0.26% | -0.14% | +0.60% | layout |

At +10 uA the model ends on magnitude 40 and the transistors on 39. The test
current lies 0.03 LSB from that code boundary, where the output is within
0.1 mV of zero, so the extracted comparator's systematic offset of -0.14 mV
(cmp bench) decides the model's last step. The other four test currents agree
exactly.

The project's own rows in run S8 check the design-review findings, the
budgets of the plan, the tracking loop, the standby current, the block
mismatch and the DAC at the code that nulls the leakage. The headroom rows read device parameters by
name, which the extraction renumbers, so their benches place schematics whose
operating point the capacitance-only extraction leaves unchanged: the headroom
bench the schematic OTA and CMFB, the bias bench the bias tree under the name
tia_bias_schematic, and the dac_probe bench the DAC under the name
tia_dac_schematic. signoff prints those rows as configured too, and their
source column below names the schematic copy. The dac bench reads only pins
and places the extracted DAC.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Tracking, signed code 12 us after done less the code at done, +10 uA and +1.5 uA 1.2 us after done | +2 to +3 | +3 | +3 | +3 | configured |
| Input noise at 500 kHz, magnitude 40 against +10 and -10 uA, done high | at most 3 pA/rtHz | 2.14 | 1.81 | 2.47 | configured |
| Supply gain at 1 MHz, magnitude 40, sign 1 and sign 0 | at most -40 dB | -62.0 | -62.2 | -62.3 | configured |
| Supply gain at 1 MHz, magnitude 63, sign 1 and sign 0 | at most -40 dB | -56.1 | -58.4 | -56.8 | configured |
| Output drift 4 to 5 us after done, against 0.2 to 1.2 us, every test current | within +/-1 mV | 0.004 | 0.003 | 0.006 | configured |
| DAC current step when done rises, magnitude 63 | at most 25 nA | 1.50 | 1.45 | 2.43 | configured |
| Standby current into vdd, en low after a calibration, tracking loop running | at most 1 uA (tt, slow), 5 uA (fast) | 0.024 uA | 0.018 uA | 0.61 uA | configured |
| Offset after trim, reset 15 us before enable, +10 uA | within +/-25 mV | 4.88 mV | | | configured |
| Done, reset 15 us before enable | at most 20 us | 15.5 us | | | configured |
| CM loop phase margin | at least 50 deg | 72.4 | 80.2 | 65.4 | configured |
| Comparator clock pulses a calibration | exactly 7 | 7 | 7 | 7 | configured |
| Shortest comparator clock pulse | at least 100 ns | 125.4 | 125.4 | 125.3 | configured |
| Output CM within 10 mV of vcm from either rail | at most 4 us | 0.48 | 0.46 | 0.49 | configured |
| OTA vds - vdsat after enable | at least 50 mV | 205 | 172 | 218 | schematic copy |
| OTA vds - vdsat, +/-25 uA in | at least 20 mV | 204 | 172 | 200 | schematic copy |
| CMFB vds - vdsat after enable | at least 50 mV | 212 | 182 | 239 | schematic copy |
| CMFB vds - vdsat, +/-25 uA in | at least 20 mV | 67 | 25 | 112 | schematic copy |
| Bias tree vds - vdsat after enable | at least 50 mV | 103 | 126 | 69 | schematic copy |
| DAC sink and cascode vds - vdsat, inputs at 0.88 and 0.90 V | at least 50 mV | 90 | 102 | 74 | schematic copy |
| DAC switch drop, inputs at 0.88 and 0.90 V | at most 50 mV | 1.4 | 44.4 | 0.7 | schematic copy |
| DAC bit-5 error 5 us after enable | at most 25 nA | 0.84 | 0.31 | 1.71 | configured |
| OTA input offset, 3 sigma of 20 samples | within +/-5 mV | 3.19 | | | configured |
| Comparator offset, 3 sigma of 20 samples | at most 6 mV | 3.64 | | | configured |
| DAC bit current, 20 samples | weight +/-5% | bit 0 at 0.965 to 1.045 LSB | | | configured |
| DAC step at each major carry, 20 samples | 0 to 2 LSB | 0.91 to 1.08 | | | configured |

The noise and supply rows at the nulling code give the worse sign at each
corner, and the drift row the largest magnitude over the test currents. Before
the gate-line filter and the driver rail, the same benches gave 3.32, 3.09 and
3.57 pA/rtHz and -44.0, -41.5 and -44.9 dB at magnitude 40 (commit 58dd768,
`signoff sim` of noise_code and psrr_code, DAC schematic). The filter is a
res_high_po of 3000/0.35 um (3.3 MOhm at tt) from the replica's gate to the
63 magnitude units, whose gates put its corner at 7.9 kHz at fast, and a
transmission gate shorts it until done rises. The NOR gates that drive the
switch gates take their supply through 200 kOhm with 8 pF of MOS capacitance.
With the DAC drawn, the supply gain at magnitude 63 reads -56.1 dB at tt
against -60.6 dB on the schematic (run S6), and the mid-code supply gain -73.9
against -76.4 dB, both well inside their rows. The switch drop is read 0.9 us
after a step from zero to full scale, while the driver rail still recovers.
With the bit 0 to 2 switches widened to 2, 3 and 5 um, the largest drop at
slow with the inputs at 0.90 V is 44.4 mV (run S7). A copy of the deck that
printed each bit put it on bit 3, which was not widened.

The track bench holds track high from the start and steps the leakage by
+1.5 uA 1.2 us after done. In the 12 us after done the code moves from +39 to
+42 at tt and fast and from +40 to +43 at slow, one step every 4 us (run S8).
Each decision kicks the output by up to 3.3 mV for about 130 ns. The model
forecasts that 99% of parts follow a leakage ramp of 62.0 nA/us within 25 mV,
and that with the leakage held the code dithers by one step (5 mV) at
125 kHz (run F1 of `make track-forecast`, datasheet section 7.1). The
standby bench also holds track high, so en falls while the loop runs.

With en low the bias tree pulls ib_ota, ib_cmfb and ib_dac to vss, the OTA
holds its second-stage gates at vdd, and the cleared done closes the filter's
bypass, through which the DAC's own pull-down takes both gate lines to vss
(75 uV on the filtered line at fast, 5 us after en falls, in a copy of the
standby deck that also saved it). The standby bench feeds the 10 uA reference
from its own source, which reads 10.0 uA at every corner and flows to vss,
and the output common mode rests at 0.900 V (tt) to 0.906 V (fast) through
Rf and the mixer.

At typical with +10 uA the calibration ends on sign 1 and magnitude 39. The
first calibration at tt with all four analog blocks extracted took 200 s
(`signoff sim` of the cal bench at +10 uA, six benches sharing the 8 cores),
against 167 to 183 s with the DAC schematic in run S6. The whole-circuit
transients use ngspice's KLU solver, which ran a calibration 26% faster than
the default solver with the same figures (two `signoff sim` runs of the cal
bench at tt and +10 uA side by side, with and without the option), and the model bench runs its
calibration beside its block decks. In run S8 each calibration run took
133 to 182 s from the time its deck was written to the last line of its log
(190 s for the 38 us run with reset first), each 29.5 us tracking run 199 to
206 s, each standby run 158 to 164 s, each model bench run 148 to 170 s with
its block decks, and the flow bench 220 s. Each bench's minutes (20 for the
calibration and standby decks, 25 for the tracking deck, 30 for the model and
the flow) leave room for a host three times slower. Without
mismatch the supply gain of the plain corners is set only by the small
asymmetry of the drawn blocks, so the mismatch row is the real figure.

The four analog blocks are drawn by Magic scripts (`make layout`) that source
one file of drawing helpers. Each passed its own sign-off with zero DRC errors
in the KLayout deck and in Magic's full rules and an LVS match: the core (run
T5) with 43 devices and 12 ports, 14242 um2 (65 x 219.1 um) and 1088 fF of
extracted wiring, the DAC (run D1) with 423 devices and 14 ports, 20937 um2
(179.7 x 116.5 um) and 1321 fF, the comparator (run K3) with 31 devices and 7
ports, 1094 um2 and 114 fF, and the bias tree (run B3) with 23 devices and 7
ports, 2195 um2 (69.4 x 31.6 um) and 362 fF. The DAC's 63 magnitude units and
40 replica units are strips of three 0.45/15 um devices in two rows, each bit
placed about the centre of the array in both directions, as the bit map in the
datasheet shows.

All six planted faults were caught in the same CI run: the OTA copy of the
bias mirror at a tenth (patched into the schematic and the layout of
tia_bias) by the noise row of run S8 at 5.03 pA/rtHz, the gate of the
DAC's bypass NMOS on done instead of done_n (in both views of tia_dac) by the
noise row at the nulling code at 3.46 pA/rtHz (fast), the comparator
output taken ahead of its SR latch (in both views of tia_comparator) by
model_agreement at -102 to -23 LSB, cmp_en launched on the rising edge by the
logic bench with 15360 failures, the tracking vote's sign inverted by the
logic bench's 43 tracking cases, and a swapped Rf segment by the LVS in the
sign-off of tia_core. The layouts are shown below (generated by `make layout-png`).

![tia_core layout](doc/tia_core_layout.png)

![tia_comparator layout](doc/tia_comparator_layout.png)

![tia_bias layout](doc/tia_bias_layout.png)

![tia_dac layout](doc/tia_dac_layout.png)

The crossed corners (ss and ff at 1.62 V with low resistors and capacitors,
ff at 1.98 V and 85 C with high ones) are run by `make crossed` outside CI and
recorded in "thule-null crossed corners". The design failures met so far,
with cause and fix, are kept in "thule-null design failures".

The records too long for CI are make targets whose results are kept in the
datasheet. `make forecast` runs the model bench, the mismatch block benches
and the noise at the nulling code at typical, and forecasts the trim yield and
the sensitivity over 10^4 drawn parts, `make noise-record` tabulates the input
noise against the nulled leakage, `make cases` writes the logic bench's case
file from the model, `make cal-mismatch` runs the whole-circuit calibration on
8 mismatch samples beside the model's spread, `make track-forecast` forecasts
the steepest leakage ramp that the tracking loop follows and its dither over
drawn parts, and `make plots` draws the datasheet's curves.

## 4. Use

Two commands do the whole set-up and the work on a fresh machine with the tools
below on the path. The first runs the main job, a whole-circuit calibration at
typical with +10 uA of leakage, and prints the final code (code_sign,
code_magnitude), the done time and the offsets before and after the trim. It
also runs the same case with reset released 15 us before enable, because that
row shares the bench and the test current. The second builds everything from
source, draws the four analog blocks, runs the
measurement tests and then the sign-off of each configuration in `signoff/`.

```
make cal
make test
```

`.ci/run` installs the system and Python packages (`requirements.txt`) and then
calls `make test`.

## 5. Tools

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, g++, xschem,
Magic, the sky130A kit under `$PDK_ROOT` (sky130_fd_pr and sky130_fd_sc_hd),
Python 3 with numpy, scipy, matplotlib and pytest, KLayout's Python module
under `$PYTHON_EXE` for the layout pictures, Icarus Verilog for the logic bench
and the reset test, the OpenROAD flow scripts under `$FLOW_HOME` with Yosys,
OpenROAD and KLayout for the flow, and the sign-off command `signoff`. The
flow's `make lvs` is not used, because the sky130hd platform's KLayout LVS deck
never connects the pin shapes that carry the port labels to their metal, so
the comparison fails on a correct layout, and the logic needs no LVS from the
flow.
`signoff run signoff/thule_null.toml` judges every figure of the whole circuit
against the locked limits in `signoff/thule_null.limits.toml`, and `signoff
run signoff/tia_core.toml`, `signoff/tia_dac.toml`,
`signoff/tia_comparator.toml` and `signoff/tia_bias.toml` each drawn block
against its own locked limits file beside it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.
