thule-null calibration, whole circuit with the state machine
* ============================================================================
* cal.sp                  whole-circuit calibration from enable to done
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iin=0 t_en=1u t_rst=1.53u t_on=1 track_level=0
.include cal_circuit.inc

* Times reach the control block through .csparam, which takes the last
* .param, so a row can move enable and reset.
.csparam t_en_cs={t_en}
.csparam t_stop_cs={t_en + 22u}
.csparam vdd_cs={vdd}

.control
set num_threads=1
save v(outp) v(outm) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vdd) i(vddl) i(vref) v(xdut.xblocks.xcmp.clk_gated)
* Every clock and code edge is a breakpoint, so the step cap only sets the
* spacing between edges. A cap of 2 ns gave the same figures at 1.7 times the
* run time.
* KLU runs this circuit about a quarter faster than the default sparse
* solver, with the same figures. Noise decks keep the default (KLU breaks
* .noise).
option klu
tran 0.5n $&t_stop_cs 0 10n

let vhalf = vdd_cs / 2
let vout = v(outp) - v(outm)

* untrimmed output, before the sign decision
let t_a = t_en_cs + 3.5u
let t_b = t_en_cs + 4.5u
meas tran vout_before avg vout from=$&t_a to=$&t_b

* done, then the output averaged over the next microsecond
meas tran t_done when v(done)=$&vhalf rise=1
let t_c = t_done + 0.2u
let t_d = t_done + 1.2u
meas tran vout_after avg vout from=$&t_c to=$&t_d
meas tran i_ip avg i(vdd) from=$&t_c to=$&t_d
meas tran i_ref avg i(vref) from=$&t_c to=$&t_d
meas tran i_logic avg i(vddl) from=$&t_c to=$&t_d

* drift once done has put the gate-line filter in, 4 to 5 us after done. An
* average past the end of the run reads 0, so the window must fit.
let t_e = t_done + 4u
let t_f = t_done + 5u
let vout_late = 1e30
if t_f < t_stop_cs
  meas tran vout_late avg vout from=$&t_e to=$&t_f
end

* final code, sign and magnitude, from the last time point
let last = length(time) - 1
let bits = 0
let weight = 1
foreach node code0 code1 code2 code3 code4 code5
  if v($node)[last] gt vhalf
    let bits = bits + weight
  end
  let weight = 2 * weight
end
let sign = 0
if v(code6)[last] gt vhalf
  let sign = 1
end

let offset_before_mv = 1000 * vout_before
let offset_after_mv = 1000 * vout_after
let done_us = 1e6 * (t_done - t_en_cs)
let power_mw = -1000 * vdd_cs * (i_ip + i_ref)
let logic_supply_ua = -1e6 * i_logic
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "done_us = $&done_us"
echo "power_mw = $&power_mw"
echo "code_sign = $&sign"
echo "code_magnitude = $&bits"
echo "logic_supply_ua = $&logic_supply_ua"
if vout_late < 1e29
  let drift_mv = 1000 * (vout_late - vout_after)
  echo "drift_mv = $&drift_mv"
else
  echo "error: the drift window ends after the run"
end

wrdata comparator_clock.txt v(xdut.xblocks.xcmp.clk_gated)

* output and signed code against time for the datasheet
let magnitude_trace = 0 * time
let bit_weight = 1
foreach node code0 code1 code2 code3 code4 code5
  let magnitude_trace = magnitude_trace + bit_weight * (v($node) gt vhalf)
  let bit_weight = 2 * bit_weight
end
let code_trace = magnitude_trace * (2 * (v(code6) gt vhalf) - 1)
set wr_singlescale
wrdata cal_trace.txt vout code_trace v(done)
.endc
.end
