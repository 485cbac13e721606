thule-null standby current after a calibration
* ============================================================================
* standby.sp              supply current with en low after a calibration
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* track is high, so the tracking loop is running when en falls.
.param vdd=1.8 iin=10u t_en=1u t_rst=1.53u t_on=17u track_level={vdd}
.include cal_circuit.inc

.csparam t_off_cs={t_en + t_on}
.csparam vdd_cs={vdd}

.control
set num_threads=1
save v(outp) v(outm) v(done) v(cmp_en) i(vdd) i(vref)

* en falls 1 us after done, the clock keeps running
let t_stop = t_off_cs + 7u
* KLU, as in the calibration deck
option klu
tran 0.5n $&t_stop 0 10n

let vhalf = vdd_cs / 2
let failed = 0

* calibration finished before en fell
let m_done = 1e30
meas tran m_done when v(done)=$&vhalf rise=1
if m_done > t_off_cs
  let failed = failed + 1
end

* the loop's first decision, the eighth comparator enable, before en fell
let m_track = 1e30
meas tran m_track when v(cmp_en)=$&vhalf rise=8
if m_track > t_off_cs
  echo "error: the tracking loop made no decision before en fell"
  let failed = failed + 1
end

* 2 us window from 5 us after en falls
let t_a = t_off_cs + 5u
let t_b = t_off_cs + 7u
let out_cm = (v(outp) + v(outm)) / 2
let m_supply = 1e30
let m_reference = 1e30
let m_cm = 1e30
meas tran m_supply avg i(vdd) from=$&t_a to=$&t_b
meas tran m_reference avg i(vref) from=$&t_a to=$&t_b
meas tran m_cm avg out_cm from=$&t_a to=$&t_b
foreach value $&m_supply $&m_reference $&m_cm
  if abs($value) > 1e29
    let failed = failed + 1
  end
end

if failed > 0
  echo "error: $&failed measures found no point, or done never rose"
else
  let standby_ua = -1e6 * m_supply
  let standby_reference_ua = -1e6 * m_reference
  let standby_cm_v = m_cm
  echo "standby_ua = $&standby_ua"
  echo "standby_reference_ua = $&standby_reference_ua"
  echo "standby_cm_v = $&standby_cm_v"
end
.endc
.end
