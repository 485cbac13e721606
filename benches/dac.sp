tia_dac block bench: bit currents, DNL, full scale, settling, done step
* ============================================================================
* dac.sp                  tia_dac with tia_bias, read at the pins
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/tia_bias.spice
.include ../build/xschem/tia_dac.spice
.param vdd=1.8 vin=0.88

* ----------------------------------------------------------------------------
* Supply, reference and held inputs
* ----------------------------------------------------------------------------

vdd   vdd  0  {vdd}
iref  0  ibias  10u
vinp  inp  0  {vin}
vinm  inm  0  {vin}

* ----------------------------------------------------------------------------
* Enable and code, each through 50 ohm with 1 ns edges
* ----------------------------------------------------------------------------

* en rises at 1 us with the magnitude at 0. Bit 5 (sign 1) enters at 5 us
* and is read just before 6 us, 5 us after en. Then zero, each single bit,
* full scale of both signs and zero again, 1 us each, and bit 5 once more
* from 15.5 to 18 us as its settled value. Full scale of sign 1 follows from
* 18 us, and done rises at 20 us as it does at the end of a calibration.
ven     en_src     0  pwl(0 0 1u 0 1.001u {vdd})
vdone   done_src   0  pwl(0 0 20u 0 20.001u {vdd})
vcode6  code6_src  0  pwl(0 {vdd} 13.5u {vdd} 13.501u 0 15.5u 0 15.501u {vdd})
vcode5  code5_src  0  pwl(0 0 5u 0 5.001u {vdd} 6.5u {vdd} 6.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 15.5u 0 15.501u {vdd})
vcode4  code4_src  0  pwl(0 0 11.5u 0 11.501u {vdd} 14.5u {vdd} 14.501u 0 18u 0 18.001u {vdd})
vcode3  code3_src  0  pwl(0 0 10.5u 0 10.501u {vdd} 11.5u {vdd} 11.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 18u 0 18.001u {vdd})
vcode2  code2_src  0  pwl(0 0 9.5u 0 9.501u {vdd} 10.5u {vdd} 10.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 18u 0 18.001u {vdd})
vcode1  code1_src  0  pwl(0 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 18u 0 18.001u {vdd})
vcode0  code0_src  0  pwl(0 0 7.5u 0 7.501u {vdd} 8.5u {vdd} 8.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 18u 0 18.001u {vdd})
ren     en_src     en     50
rdone   done_src   done   50
rcode6  code6_src  code6  50
rcode5  code5_src  code5  50
rcode4  code4_src  code4  50
rcode3  code3_src  code3  50
rcode2  code2_src  code2  50
rcode1  code1_src  code1  50
rcode0  code0_src  code0  50

* ----------------------------------------------------------------------------
* Bias tree and DAC
* ----------------------------------------------------------------------------

xbias  vdd 0 ibias en ib_ota ib_cmfb ib_dac tia_bias
xdac   vdd 0 inp inm code6 code5 code4 code3 code2 code1 code0 ib_dac en done tia_dac

* the other bias outputs into their blocks' diodes
xld_ota   ib_ota   ib_ota   0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4
xld_cmfb  ib_cmfb  ib_cmfb  0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4

.control
set num_threads=1
save i(vinp) i(vinm) i(vdd) v(en) v(ib_dac)

* Gear: trapezoidal ringing on the held-input currents reads as a current
* error of several percent.
option method=gear
* KLU, as in the calibration deck
option klu
tran 1n 20.6u 0 10n

let i_inp  = -i(vinp)
let i_inm  = -i(vinm)
let i_sup  = -i(vdd)
let failed = 0

* ----------------------------------------------------------------------------
* Settled currents, each averaged over the last 0.2 us of its step
* ----------------------------------------------------------------------------

let m_zero   = 1e30
let m_bit0   = 1e30
let m_bit1   = 1e30
let m_bit2   = 1e30
let m_bit3   = 1e30
let m_bit4   = 1e30
let m_bit5   = 1e30
let m_fs_inp = 1e30
let m_fs_inm = 1e30
let m_pin    = 1e30
let m_off    = 1e30
meas tran m_off     avg i_sup     from=0.5u   to=0.9u
meas tran m_zero    avg i_inp     from=7.3u   to=7.5u
meas tran m_bit0    avg i_inp     from=8.3u   to=8.5u
meas tran m_bit1    avg i_inp     from=9.3u   to=9.5u
meas tran m_bit2    avg i_inp     from=10.3u  to=10.5u
meas tran m_bit3    avg i_inp     from=11.3u  to=11.5u
meas tran m_bit4    avg i_inp     from=12.3u  to=12.5u
meas tran m_fs_inp  avg i_inp     from=13.3u  to=13.5u
meas tran m_fs_inm  avg i_inm     from=14.3u  to=14.5u
meas tran m_bit5    avg i_inp     from=17.8u  to=18u
meas tran m_pin     avg v(ib_dac) from=17.8u  to=18u
foreach value $&m_off $&m_zero $&m_bit0 $&m_bit1 $&m_bit2 $&m_bit3 $&m_bit4 $&m_bit5 $&m_fs_inp $&m_fs_inm $&m_pin
  if $value > 1e29
    let failed = failed + 1
  end
end

* ----------------------------------------------------------------------------
* Worst DNL
* ----------------------------------------------------------------------------

* The units are independent, so the step into code c is bit j less the sum
* of the bits below it, j being the lowest set bit of c.
let lsb = (m_bit0 + m_bit1 + m_bit2 + m_bit3 + m_bit4 + m_bit5) / 63
let below = 0
let dnl = 0
foreach bit $&m_bit0 $&m_bit1 $&m_bit2 $&m_bit3 $&m_bit4 $&m_bit5
  let step = abs(($bit - below) / lsb - 1)
  if step > dnl
    let dnl = step
  end
  let below = below + $bit
end

* ----------------------------------------------------------------------------
* Gate-line settling: bit 5 over the 0.1 us before en + 5 us
* ----------------------------------------------------------------------------

let m_en = 1e30
let m_early = 1e30
meas tran m_en when v(en)=0.9 rise=1
if m_en > 1e29
  let failed = failed + 1
else
  let read_from = m_en + 4.9e-6
  let read_to = m_en + 5e-6
  meas tran m_early avg i_inp from=$&read_from to=$&read_to
  if m_early > 1e29
    let failed = failed + 1
  end
end

* ----------------------------------------------------------------------------
* Step at the inputs when done opens the filter bypass, magnitude 63
* ----------------------------------------------------------------------------

* The charge that the bypass leaves on the filtered line relaxes through the
* filter in about 20 us, so the step is read within 0.6 us of the edge.
let m_bypassed = 1e30
let m_filtered = 1e30
meas tran m_bypassed avg i_inp from=19.7u to=19.95u
meas tran m_filtered avg i_inp from=20.3u to=20.6u
foreach value $&m_bypassed $&m_filtered
  if $value > 1e29
    let failed = failed + 1
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if failed > 0
  echo "error: $&failed measures found no point"
else
  let dac_lsb_na          = lsb * 1e9
  let dac_bit0_na         = m_bit0 * 1e9
  let dac_bit1_na         = m_bit1 * 1e9
  let dac_bit2_na         = m_bit2 * 1e9
  let dac_bit3_na         = m_bit3 * 1e9
  let dac_bit4_na         = m_bit4 * 1e9
  let dac_bit5_na         = m_bit5 * 1e9
  let dac_zero_na         = m_zero * 1e9
  let dac_fs_inp_ua       = m_fs_inp * 1e6
  let dac_fs_inm_ua       = m_fs_inm * 1e6
  let dac_dnl_lsb         = dnl
  let dac_settle_error_na = abs(m_early - m_bit5) * 1e9
  let dac_ib_pin_mv       = m_pin * 1e3
  let dac_off_na          = m_off * 1e9
  let dac_done_step_na    = abs(m_filtered - m_bypassed) * 1e9
  echo "dac_lsb_na = $&dac_lsb_na"
  echo "dac_bit0_na = $&dac_bit0_na"
  echo "dac_bit1_na = $&dac_bit1_na"
  echo "dac_bit2_na = $&dac_bit2_na"
  echo "dac_bit3_na = $&dac_bit3_na"
  echo "dac_bit4_na = $&dac_bit4_na"
  echo "dac_bit5_na = $&dac_bit5_na"
  echo "dac_zero_na = $&dac_zero_na"
  echo "dac_fs_inp_ua = $&dac_fs_inp_ua"
  echo "dac_fs_inm_ua = $&dac_fs_inm_ua"
  echo "dac_dnl_lsb = $&dac_dnl_lsb"
  echo "dac_settle_error_na = $&dac_settle_error_na"
  echo "dac_ib_pin_mv = $&dac_ib_pin_mv"
  echo "dac_off_na = $&dac_off_na"
  echo "dac_done_step_na = $&dac_done_step_na"
end
.endc
.end
