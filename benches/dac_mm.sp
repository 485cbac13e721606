tia_dac mismatch bench: bit currents and major-carry steps
* ============================================================================
* dac_mm.sp               DAC bits and carries, one mismatch sample
* ============================================================================

.include ../build/xschem/tia_bias.spice
.include ../build/xschem/tia_dac.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, reference and held inputs
* ----------------------------------------------------------------------------

vdd   vdd  0  {vdd}
iref  vdd  ibias  10u
vinp  inp  0  0.88
vinm  inm  0  0.88

* ----------------------------------------------------------------------------
* Enable and code, each through 50 ohm
* ----------------------------------------------------------------------------

* The code sources start at zero and are set by the control block before
* each operating point. Sign 1 steers the units to inp. done is high, as
* after a calibration.
ven     en_src     0  {vdd}
vdone   done_src   0  {vdd}
vcode6  code6_src  0  {vdd}
vcode5  code5_src  0  0
vcode4  code4_src  0  0
vcode3  code3_src  0  0
vcode2  code2_src  0  0
vcode1  code1_src  0  0
vcode0  code0_src  0  0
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
save i(vinp) v(vdd)

* ----------------------------------------------------------------------------
* Current sunk from inp at each code
* ----------------------------------------------------------------------------

* Code 0 comes first and gives the logic high for the code sources.
op
let supply = v(vdd)
set high = "$&supply"
let value = -i(vinp)
set sunk_0 = "$&value"

foreach code 1 2 4 8 16 32 3 7 15 31
  let rest = $code
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    if rest >= weight
      alter vcode{$bit} dc = $high
      let rest = rest - weight
    else
      alter vcode{$bit} dc = 0
    end
  end
  op
  let value = -i(vinp)
  set sunk_{$code} = "$&value"
end

* ----------------------------------------------------------------------------
* Figures, in LSB of the nominal 0.25 uA
* ----------------------------------------------------------------------------

let lsb = 0.25e-6
let zero_lsb    = $sunk_0 / lsb
let bit0_lsb    = $sunk_1 / lsb
let bit1_lsb    = $sunk_2 / lsb
let bit2_lsb    = $sunk_4 / lsb
let bit3_lsb    = $sunk_8 / lsb
let bit4_lsb    = $sunk_16 / lsb
let bit5_lsb    = $sunk_32 / lsb
let carry2_lsb  = ($sunk_2 - $sunk_1) / lsb
let carry4_lsb  = ($sunk_4 - $sunk_3) / lsb
let carry8_lsb  = ($sunk_8 - $sunk_7) / lsb
let carry16_lsb = ($sunk_16 - $sunk_15) / lsb
let carry32_lsb = ($sunk_32 - $sunk_31) / lsb
echo "zero_lsb = $&zero_lsb"
echo "bit0_lsb = $&bit0_lsb"
echo "bit1_lsb = $&bit1_lsb"
echo "bit2_lsb = $&bit2_lsb"
echo "bit3_lsb = $&bit3_lsb"
echo "bit4_lsb = $&bit4_lsb"
echo "bit5_lsb = $&bit5_lsb"
echo "carry2_lsb = $&carry2_lsb"
echo "carry4_lsb = $&carry4_lsb"
echo "carry8_lsb = $&carry8_lsb"
echo "carry16_lsb = $&carry16_lsb"
echo "carry32_lsb = $&carry32_lsb"
.endc

.end
