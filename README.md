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
machine is SystemVerilog in `rtl/`.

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

Every figure below was printed by one CI run of 2026-12-21 on a clean clone,
which took 11 min 24 s on 8 cores in all. Run S4 is its `signoff run
signoff/thule_null.toml`, whose spec check took 354 s and fault check 294 s,
and run T2 its `signoff run signoff/tia_core.toml`. Both ended SIGNOFF PASS
with `signoff/pending` empty. The datasheet, "thule-null datasheet",
gives the same figures with the model's forecasts and the main curves. The corners are tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C,
resistors and capacitors low). Calibration rows give the worst of the test
currents -10, 0 and +10 uA at each corner.

The source column says which netlist a figure comes from. "Extracted core"
means that the run simulated the layout of tia_core extracted for capacitance,
with the DAC, the comparator and the bias tree as schematics, as the
specification keeps them. The table of signoff prints such rows as "met on the
schematic" because those three blocks are in the same runs, and its notes name
them as the only cells simulated without an extracted layout.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Offset after trim, -10, 0, +10 uA | within +/-25 mV | 4.86 mV | 0.31 mV | 3.75 mV | extracted core |
| Offset after trim, -3 and +5 uA | within +/-25 mV | -4.95 mV | | | extracted core |
| Offset before trim, +/-10 uA | reported | 199.4 mV | 219.1 mV | 176.7 mV | extracted core |
| Calibration done, from enable | at most 20 us | 16.0 us | 16.0 us | 16.0 us | extracted core |
| Power after calibration | at most 3 mW | 1.16 mW | | | extracted core |
| Transimpedance, lowest, 10 kHz to 1.3 MHz | at least 84 dBOhm | 85.78 | 86.49 | 84.82 | extracted core |
| Transimpedance, highest, 10 kHz to 1.3 MHz | at most 88 dBOhm | 86.00 | 86.81 | 84.94 | extracted core |
| Input noise at 500 kHz, DAC at mid-code | at most 3 pA/rtHz | 1.95 | 1.62 | 2.28 | extracted core |
| Phase margin, worse loop | at least 50 deg | 72.1 | 80.0 | 65.3 | extracted core |
| Supply gain at 1 MHz, no mismatch | at most -30 dB | -76.9 | -76.3 | -77.8 | extracted core |
| Supply gain at 1 MHz, 20 mismatch samples | at most -30 dB | -60.1 (worst) | | | extracted core |
| THD, 1 Vpp at 200 kHz (stretch) | at most -50 dB | -99.3 | | | extracted core |
| Core transimpedance, lowest (run T2) | at least 84 dBOhm | 85.78 | 86.48 | 84.81 | layout |
| Model code less transistor code, five test currents | within +/-1 LSB | 0 LSB | | | model and extracted core |
| Logic bench failures, 309 calibrations | 0 | 0 | | | Icarus |
| Unknown outputs after reset | 0 | 0 | | | Icarus |
| Routing, antenna and DRC violations of the flow | 0 | 0 | | | OpenROAD flow |
| Setup slack with recovery, 5% derate | at least 0 ns | | 116.8 ns | 118.6 ns | routed, slow and fast Liberty |
| Hold slack with removal, 5% derate | at least 0 ns | | 0.60 ns | 0.107 ns | routed, slow and fast Liberty |

The project's own rows in run S4 check the design-review findings, the
budgets of the plan and the block mismatch. The headroom rows of the OTA and
CMFB read device parameters by name, so their bench places the schematic core,
whose operating point the capacitance-only extraction leaves unchanged.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Offset after trim, reset 15 us before enable, +10 uA | within +/-25 mV | 4.86 mV | | | extracted core |
| Done, reset 15 us before enable | at most 20 us | 15.5 us | | | extracted core |
| CM loop phase margin | at least 50 deg | 72.1 | 80.0 | 65.3 | extracted core |
| Comparator clock pulses a calibration | exactly 7 | 7 | 7 | 7 | extracted core |
| Shortest comparator clock pulse | at least 100 ns | 125.4 | 125.4 | 125.3 | extracted core |
| Output CM within 10 mV of vcm from either rail | at most 4 us | 0.44 | 0.42 | 0.40 | extracted core |
| Supply gain at magnitude 40, either sign | at most -30 dB | -46.3 | -44.5 | -46.9 | extracted core |
| OTA vds - vdsat after enable | at least 50 mV | 205 | 172 | 219 | schematic |
| CMFB vds - vdsat after enable | at least 50 mV | 117 | 102 | 131 | schematic |
| Bias tree vds - vdsat after enable | at least 50 mV | 103 | 126 | 69 | schematic |
| DAC sink and cascode vds - vdsat | at least 50 mV | 90 | 102 | 74 | schematic |
| DAC switch drop | at most 50 mV | 1.2 | 36.2 | 0.6 | schematic |
| DAC bit-5 error 5 us after enable | at most 25 nA | 0.41 | 0.05 | 0.94 | schematic |
| OTA input offset, 3 sigma of 20 samples | within +/-5 mV | -3.38 | | | extracted core |
| Comparator offset, 3 sigma of 20 samples | at most 6 mV | 4.41 | | | schematic |
| DAC bit current, 20 samples | weight +/-5% | bit 5 at 31.66 to 33.12 LSB | | | schematic |
| DAC step at each major carry, 20 samples | 0 to 2 LSB | 0.92 to 1.09 | | | schematic |

At typical with +10 uA the calibration ends on sign 1 and magnitude 39, as
the model does at every test current. In run S4 each calibration run took
91 to 157 s from the time its deck was written to the last line of its log,
inside the 5 minutes allowed for one run, each model bench run 127 to 129 s
with its block decks, and the flow bench 139 s. Without
mismatch the supply gain of the plain corners is set only by the small
asymmetry of the drawn core, so the mismatch row is the real figure.

The core is drawn by a Magic script (`make layout`) and checked by run T2: zero
DRC errors in the KLayout deck and in Magic's full rules, an LVS match of 41
devices and 11 ports, 14242 um2 (65 x 219.1 um) and 1047 fF of extracted
wiring. All four planted faults were caught in the same CI run: the OTA
mirror of the bias tree at a tenth by the noise row of run S4, the comparator
output taken ahead of its SR latch by model_agreement, cmp_en launched on the
rising edge by the logic bench, and a swapped Rf segment by the LVS of run T2.
The layout is shown below (generated by `make layout-png`).

![tia_core layout](doc/tia_core_layout.png)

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
source, draws the core, runs the measurement tests and then the sign-off of
each configuration in `signoff/`.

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
under `$PYTHON_EXE` for the layout picture, Icarus Verilog for the logic bench
and the reset test, the OpenROAD flow scripts under `$FLOW_HOME` with Yosys,
OpenROAD and KLayout for the flow, and the sign-off command `signoff`. The
flow's `make lvs` is not used, because the sky130hd platform's KLayout LVS deck
never connects the pin shapes that carry the port labels to their metal, so
the comparison fails on a correct layout, and the logic needs no LVS from the
flow.
`signoff run signoff/thule_null.toml` judges every figure of the whole circuit
against the locked limits in `signoff/thule_null.limits.toml`, and `signoff
run signoff/tia_core.toml` the drawn core against
`signoff/tia_core.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.
