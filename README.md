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
no DAC noise on the inputs.

## 1. Block diagram

The blocks are connected as shown below. Leaf cells are xschem schematics in
`xschem/`, the levels above are hand-written SPICE in `spice/`, and the state
machine is SystemVerilog in `rtl/`. The core, the comparator and the bias tree
are drawn by Magic scripts in `layout/`, and the DAC stays a schematic.

```
 inp  o--+------> +-----------+ op_p ---- outp o--+--> tia_comparator --> cmp
         |        |  tia_ota  |                    |   (clock = clk AND cmp_en)
 inm  o--+------> +-----------+ op_m ---- outm o--+
         |             ^ CM part of the stage-1 loads      |
         |        tia_cmfb (DDA) <----------- outp, outm, vcm
         |        Rf || Cf, outm to inp and outp to inm (tia_core)
         +------- tia_dac (7-bit NMOS sinks) <-- code[6:0] <-- thule_null_cal <-- cmp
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
| clk | input | 4 MHz comparator clock |
| cmp_en | input | comparator clock enable |
| cmp | output | 1 when outp was above outm |

The differential input current iin = i(inp) - i(inm) gives
v(outp) - v(outm) = +20 kOhm x iin. The DAC adds -(2 x sign - 1) x magnitude x 0.25 uA
to iin. The state machine `thule_null_cal` takes the sign from the untrimmed
output, then sets magnitude bits 5 to 0 in turn and keeps each one while the
comparator still agrees with the sign. Its reset is rst_n AND en, released
through a two-flop synchronizer, and done rises 60 clocks (15 us) after the
release.

## 3. Results

Every figure below was printed by one CI run of 2026-12-21 on a clean clone
of commit e63fb4f, which took 22 min 32 s in all on the 8 cores of this host
(2.0 GHz). Run S5 is its `signoff run signoff/thule_null.toml`, whose spec
check took 713 s and fault check 543 s, and runs T3, K1 and B1 its sign-off of
tia_core, tia_comparator and tia_bias. All four ended SIGNOFF PASS with
`signoff/pending` empty. A second CI run, on commit 822bdf5, whose later
changes are to documents, the logic case file and the fault patches' hunk
lines, printed the same values for every row in 25 min 32 s (spec 846 s,
faults 586 s). The datasheet, "thule-null datasheet", gives the same
figures with the model's forecasts and the main curves. The corners are tt
(1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and
fast (ff, 1.98 V, 85 C, resistors and capacitors low). Calibration rows give
the worst of the test currents -10, 0 and +10 uA at each corner.

The source column gives each figure's netlist as signoff prints it. In every
whole-circuit run of S5 the core, the comparator, the bias tree and the
sky130_fd_sc_hd__buf_2 buffers of the logic outputs are their layouts
extracted for capacitance, and the DAC is its schematic, as the specification
keeps it. signoff prints such a row as "met on the schematic", because one
block of the run is a schematic, and its notes name tia_dac as the only block
simulated without an extracted layout. "Layout" is a run of a drawn block
alone in its own configuration.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Offset after trim, -10, 0, +10 uA | within +/-25 mV | 4.86 mV | 0.31 mV | 3.75 mV | schematic (DAC) |
| Offset after trim, -3 and +5 uA | within +/-25 mV | -4.95 mV | | | schematic (DAC) |
| Offset before trim, +/-10 uA | reported | 199.4 mV | 219.1 mV | 176.7 mV | schematic (DAC) |
| Calibration done, from enable | at most 20 us | 16.0 us | 16.0 us | 16.0 us | schematic (DAC) |
| Power after calibration | at most 3 mW | 1.16 mW | | | schematic (DAC) |
| Transimpedance, lowest, 10 kHz to 1.3 MHz | at least 84 dBOhm | 85.78 | 86.49 | 84.82 | schematic (DAC) |
| Transimpedance, highest, 10 kHz to 1.3 MHz | at most 88 dBOhm | 86.00 | 86.81 | 84.94 | schematic (DAC) |
| Input noise at 500 kHz, DAC at mid-code | at most 3 pA/rtHz | 1.95 | 1.62 | 2.28 | schematic (DAC) |
| Phase margin, worse loop | at least 50 deg | 72.4 | 80.2 | 65.4 | schematic (DAC) |
| Supply gain at 1 MHz, no mismatch | at most -30 dB | -76.4 | -75.8 | -77.3 | schematic (DAC) |
| Supply gain at 1 MHz, 20 mismatch samples | at most -30 dB | -59.0 (worst) | | | schematic (DAC) |
| THD, 1 Vpp at 200 kHz (stretch) | at most -50 dB | -98.6 | | | schematic (DAC) |
| Model code less transistor code, five test currents | within +/-1 LSB | 0, and +1 at +10 uA | | | model and schematic (DAC) |
| Logic bench failures, 309 calibrations | 0 | 0 | | | Icarus |
| Unknown outputs after reset | 0 | 0 | | | Icarus |
| Routing, antenna and DRC violations of the flow | 0 | 0 | | | OpenROAD flow |
| Setup slack with recovery, 5% derate | at least 0 ns | | 116.8 ns | 118.6 ns | routed, slow and fast Liberty |
| Hold slack with removal, 5% derate | at least 0 ns | | 0.60 ns | 0.107 ns | routed, slow and fast Liberty |
| Core transimpedance, lowest (run T3) | at least 84 dBOhm | 85.78 | 86.48 | 84.81 | layout |
| Comparator decision, +1 and -1 mV (run K1) | at most 100 ns | 3.29 ns | 4.29 ns | 2.75 ns | layout |
| Bias output error, 0.4 and 1.1 V (run B1) | within +/-5% | +0.26% | -0.14% | +0.60% | layout |

At +10 uA the model ends on magnitude 40 and the transistors on 39. The test
current lies 0.03 LSB from that code boundary, where the output is within
0.1 mV of zero, so the extracted comparator's systematic offset of -0.14 mV
(cmp bench) decides the model's last step. The other four test currents agree
exactly.

The project's own rows in run S5 check the design-review findings, the
budgets of the plan, the standby current and the block mismatch. The headroom
rows of the OTA and CMFB read device parameters by name, so their bench places
the schematic OTA and CMFB, whose operating point the capacitance-only
extraction leaves unchanged, and the bias bench places the schematic of the
bias tree under the name tia_bias_schematic for the same reason.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Standby current into vdd, en low after a calibration | at most 1 uA (tt, slow), 5 uA (fast) | 0.023 uA | 0.017 uA | 0.62 uA | schematic (DAC) |
| Offset after trim, reset 15 us before enable, +10 uA | within +/-25 mV | 4.86 mV | | | schematic (DAC) |
| Done, reset 15 us before enable | at most 20 us | 15.5 us | | | schematic (DAC) |
| CM loop phase margin | at least 50 deg | 72.4 | 80.2 | 65.4 | schematic (DAC) |
| Comparator clock pulses a calibration | exactly 7 | 7 | 7 | 7 | schematic (DAC) |
| Shortest comparator clock pulse | at least 100 ns | 125.4 | 125.4 | 125.3 | schematic (DAC) |
| Output CM within 10 mV of vcm from either rail | at most 4 us | 0.48 | 0.46 | 0.49 | schematic (DAC) |
| Supply gain at magnitude 40, either sign | at most -30 dB | -44.0 | -41.4 | -44.9 | schematic (DAC) |
| OTA vds - vdsat after enable | at least 50 mV | 205 | 172 | 218 | schematic |
| OTA vds - vdsat, +/-25 uA in | at least 20 mV | 204 | 172 | 200 | schematic |
| CMFB vds - vdsat after enable | at least 50 mV | 212 | 182 | 239 | schematic |
| CMFB vds - vdsat, +/-25 uA in | at least 20 mV | 67 | 25 | 112 | schematic |
| Bias tree vds - vdsat after enable | at least 50 mV | 103 | 126 | 69 | schematic |
| DAC sink and cascode vds - vdsat | at least 50 mV | 90 | 102 | 74 | schematic |
| DAC switch drop | at most 50 mV | 1.2 | 36.2 | 0.6 | schematic |
| DAC bit-5 error 5 us after enable | at most 25 nA | 0.41 | 0.05 | 0.94 | schematic |
| OTA input offset, 3 sigma of 20 samples | within +/-5 mV | 3.19 | | | schematic (DAC) |
| Comparator offset, 3 sigma of 20 samples | at most 6 mV | 3.64 | | | schematic (DAC) |
| DAC bit current, 20 samples | weight +/-5% | bit 5 at 30.93 to 33.25 LSB | | | schematic |
| DAC step at each major carry, 20 samples | 0 to 2 LSB | 0.88 to 1.10 | | | schematic |

With en low the bias tree pulls ib_ota, ib_cmfb and ib_dac to vss and the OTA
holds its second-stage gates at vdd, so no node floats. The standby bench
feeds the 10 uA reference from its own source, which reads 10.0 uA at every
corner and flows to vss, and the output common mode rests at 0.900 V (tt) to
0.906 V (fast) through Rf and the mixer.

At typical with +10 uA the calibration ends on sign 1 and magnitude 39. In
run S5 each calibration run took 118 to 131 s from the time its deck was
written to the last line of its log (205 s for the 38 us run with reset
first), each standby run 168 to 176 s, each model bench run 162 to 188 s with
its block decks, and the flow bench 212 s. The first whole calibration at tt
with the comparator, the bias tree and the buffers extracted took 341 s at a
step cap of 2 ns beside other runs, and 123 s at the cap of 10 ns that the
decks now use, with every figure unchanged. The same run with every new block
as a schematic took 302 s at 2 ns beside a similar load, so the extraction costs
little. Run S4, on a faster host, took 91 to 157 s a calibration and 11 min
24 s in all. Each bench's minutes (20 for the calibration and standby decks,
30 for the model and the flow) leave room for a host three times slower. Without mismatch the supply gain of the plain corners
is set only by the small asymmetry of the drawn blocks, so the mismatch row
is the real figure.

The core, the comparator and the bias tree are drawn by Magic scripts (`make
layout`) that source one file of drawing helpers. Each passed its own sign-off
with zero DRC errors in the KLayout deck and in Magic's full rules and an LVS
match: the core (run T3) with 43 devices and 12 ports, 14242 um2 (65 x 219.1
um) and 1088 fF of extracted wiring, the comparator (run K1) with 31 devices
and 7 ports, 1094 um2 and 114 fF, and the bias tree (run B1) with 23 devices
and 7 ports, 2195 um2 (69.4 x 31.6 um) and 362 fF. In the core the CM control
node cmc now couples 3.74 and 3.76 fF to n1m and n1p (4.38 and 2.95 fF
before), and the dump node 2.17 and 2.18 fF (0.48 and 1.96 fF before). The supply gain moved from -76.9,
-76.3 and -77.8 dB at tt, slow and fast in run S4 to -76.4, -75.8 and -77.3 dB
in run S5, and the mismatch row from -60.1 to -59.0 dB. Run S5 also has the
comparator and the bias tree extracted, so these figures do not separate the
core's share.

All four planted faults were caught in the same CI run: the OTA copy of the
bias mirror at a tenth (patched into the schematic and the layout of
tia_bias) by the noise row of run S5 at 5.03 pA/rtHz, the comparator output
taken ahead of its SR latch (in both views of tia_comparator) by
model_agreement at -102 to -23 LSB, cmp_en launched on the rising edge by the
logic bench with 5002 failures, and a swapped Rf segment by the LVS of run
T3. The layouts are shown below (generated by `make layout-png`).

![tia_core layout](doc/tia_core_layout.png)

![tia_comparator layout](doc/tia_comparator_layout.png)

![tia_bias layout](doc/tia_bias_layout.png)

The crossed corners (ss and ff at 1.62 V with low resistors and capacitors,
ff at 1.98 V and 85 C with high ones) are run by `make crossed` outside CI and
recorded in "thule-null crossed corners". The design failures met so far,
with cause and fix, are kept in "thule-null design failures".

The records too long for CI are make targets whose results are kept in the
datasheet. `make forecast` runs the model bench and the mismatch block benches
at typical and forecasts the trim yield and the sensitivity over 10^4 drawn
parts, `make cases` writes the logic bench's case file from the model,
`make cal-mismatch` runs the whole-circuit calibration on 8 mismatch samples
beside the model's spread, and `make plots` draws the datasheet's curves.

## 4. Use

Two commands do the whole set-up and the work on a fresh machine with the tools
below on the path. The first runs the main job, a whole-circuit calibration at
typical with +10 uA of leakage, and prints the final code (code_sign,
code_magnitude), the done time and the offsets before and after the trim. It
also runs the same case with reset released 15 us before enable, because that
row shares the bench and the test current. The second builds everything from
source, draws the core, the comparator and the bias tree, runs the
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
run signoff/tia_core.toml`, `signoff/tia_comparator.toml` and
`signoff/tia_bias.toml` each drawn block against its own locked limits file
beside it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.
