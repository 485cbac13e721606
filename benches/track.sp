thule-null tracking, whole circuit with the state machine
* ============================================================================
* track.sp                tracking after the search, leakage step after done
* ============================================================================

* track is high from the start, so the loop runs from done. The test current
* is +10 uA, whose residual after the search has the step's polarity, and the
* leakage steps by +1.5 uA 1.2 us after done, after the window in which the
* calibration deck reads the offset. done rises 16 us after en.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iin=10u t_en=1u t_rst=1.53u t_on=1 track_level={vdd}
.param istep=1.5u t_step={t_en + 16u + 1.2u}
.include cal_circuit.inc

* Leakage step, one half into each input as the test current
istepp cm inp  pulse(0 {istep/2} {t_step} 10n 10n 1 2)
istepm cm inm  pulse(0 {-istep/2} {t_step} 10n 10n 1 2)

.csparam t_en_cs={t_en}
.csparam t_step_cs={t_step}
.csparam t_stop_cs={t_en + 16u + 12.5u}
.csparam vdd_cs={vdd}

.control
set num_threads=1
save v(outp) v(outm) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(cmp_en)
* KLU and the step cap of the calibration deck
option klu
tran 0.5n $&t_stop_cs 0 10n

let vhalf = vdd_cs / 2
let vout = v(outp) - v(outm)
let failed = 0

* signed code against time, from the buffered code lines
let magnitude_trace = 0 * time
let bit_weight = 1
foreach node code0 code1 code2 code3 code4 code5
  let magnitude_trace = magnitude_trace + bit_weight * (v($node) gt vhalf)
  let bit_weight = 2 * bit_weight
end
let code_trace = magnitude_trace * (2 * (v(code6) gt vhalf) - 1)

* done, and the step 1.2 us after it
let t_done = 1e30
meas tran t_done when v(done)=$&vhalf rise=1
if t_done > t_stop_cs
  echo "error: done never rose"
  let failed = failed + 1
end
let step_after_done_us = 1e6 * (t_step_cs - t_done)
if abs(step_after_done_us - 1.2) > 0.05
  echo "error: the leakage step is not 1.2 us after done"
  let failed = failed + 1
end

* code just after done, and 12 us after done. Codes change only on rising
* clock edges, 0.5 us plus a multiple of 2 us after done, so neither read
* time sits on a change.
let t_a = t_done + 0.1u
let t_b = t_done + 12u
let code_done = 1e30
let code_late = 1e30
meas tran code_done find code_trace at=$&t_a
meas tran code_late find code_trace at=$&t_b
let code_change = code_late - code_done

* residual before the step, and the output over the last 2 us of the figure
let t_c = t_done + 0.2u
let t_d = t_done + 1.2u
let t_e = t_done + 10u
meas tran vout_done avg vout from=$&t_c to=$&t_d
meas tran vout_late avg vout from=$&t_e to=$&t_b
let residual_done_mv = 1000 * vout_done
let output_late_mv = 1000 * vout_late

let done_us = 1e6 * (t_done - t_en_cs)

if failed = 0
  echo "done_us = $&done_us"
  echo "code_done = $&code_done"
  echo "code_late = $&code_late"
  echo "code_change = $&code_change"
  echo "residual_done_mv = $&residual_done_mv"
  echo "output_late_mv = $&output_late_mv"
end

* output and signed code against time for the datasheet
set wr_singlescale
wrdata track_trace.txt vout code_trace v(done) v(cmp_en)
.endc
.end
