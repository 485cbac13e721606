tia_dac alone, full scale of sign 1 and of sign 0
* ============================================================================
* dac_block.sp            tia_dac full scale at both signs
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../build/xschem/tia_dac.spice

* ----------------------------------------------------------------------------
* Supply, bias and held inputs
* ----------------------------------------------------------------------------

vdd   vdd  0   {vdd}
iib   vdd  ib  10u
vinp  inp  0   0.88
vinm  inm  0   0.88

* ----------------------------------------------------------------------------
* Enable, done and code, each through 50 ohm
* ----------------------------------------------------------------------------

* en and done are high from the start, so the run begins at the settled
* gate line. Magnitude 63 throughout, sign 1 until 1 us and sign 0 after.
ven     en_src     0  {vdd}
vdone   done_src   0  {vdd}
vcode6  code6_src  0  pwl(0 {vdd} 1u {vdd} 1.001u 0)
vcode   code_src   0  {vdd}
ren     en_src     en     50
rdone   done_src   done   50
rcode6  code6_src  code6  50
rcode   code_src   code   50

xdut  vdd 0 inp inm code6 code code code code code code ib en done tia_dac

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save i(vinp) i(vinm)

* Gear: trapezoidal ringing on the held-input currents reads as a current
* error of several percent.
option method=gear
tran 1n 2u 0 10n

let i_inp = -i(vinp)
let i_inm = -i(vinm)

* An average whose window leaves the run comes back as exactly 0 rather
* than failing, so 0 counts as no point.
let m_sign1 = 1e30
let m_sign0 = 1e30
meas tran m_sign1 avg i_inp from=0.8u to=1u
meas tran m_sign0 avg i_inm from=1.8u to=2u

let failed = 0
foreach value $&m_sign1 $&m_sign0
  if $value > 1e29 | $value = 0
    let failed = failed + 1
  end
end

if failed > 0
  echo "error: $&failed measures found no point"
else
  let sign1_ua = m_sign1 * 1e6
  let sign0_ua = m_sign0 * 1e6
  echo "full_scale_ua = $&sign1_ua"
  echo "full_scale_ua = $&sign0_ua"
end
.endc
.end
