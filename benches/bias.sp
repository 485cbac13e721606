tia_bias block bench: output currents, supply, headroom, start-up
* ============================================================================
* bias.sp                 tia_bias alone with block-like loads
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/tia_bias_schematic.spice
.include ../build/xschem/tia_dac.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies, references and enable
* ----------------------------------------------------------------------------

vdd_load  vdd_load  0  {vdd}
vdd_pin   vdd_pin   0  {vdd}
vdd_dac   vdd_dac   0  {vdd}
iref_load  0  ibias_load  10u
iref_pin   0  ibias_pin   10u

ven  en_src  0  pwl(0 0 2u 0 2.001u {vdd})
ren  en_src  en  50

* ----------------------------------------------------------------------------
* Schematic tree with its blocks' own loads
* ----------------------------------------------------------------------------

* The device probes below need the schematic, so this copy goes by its own
* name. The OTA and CMFB take their bias in their own diodes (tia_ota XM12,
* tia_cmfb XM9), and the DAC in its resistor and replica, placed whole with
* the code at zero, its inputs at 0.88 V and its dump on a supply of its own.
xload  vdd_load 0 ibias_load en ota cmfb dac tia_bias_schematic

vm_ota   ota   ota_l   0
vm_cmfb  cmfb  cmfb_l  0
vm_dac   dac   dac_l   0
xd_ota   ota_l   ota_l   0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xd_cmfb  cmfb_l  cmfb_l  0 0 sky130_fd_pr__nfet_01v8 L=1 W=11.3 nf=2
+ ad=1.6385 as=3.277 pd=11.88 ps=23.76
vdac_in  dac_in  0  0.88
vdac_lo  dac_lo  0  0
xdac     vdd_dac 0 dac_in dac_in dac_lo dac_lo dac_lo dac_lo dac_lo dac_lo dac_lo dac_l en dac_lo tia_dac

* ----------------------------------------------------------------------------
* Tree with its outputs forced to 0.4, 0.7, 1.0 and 1.1 V in turn
* ----------------------------------------------------------------------------

xpin  vdd_pin 0 ibias_pin en pin_ota pin_cmfb pin_dac tia_bias
vpin_ota   pin_ota   0  pwl(0 0.4 4u 0.4 4.05u 0.7 5u 0.7 5.05u 1.0 6u 1.0 6.05u 1.1)
vpin_cmfb  pin_cmfb  0  pwl(0 0.4 4u 0.4 4.05u 0.7 5u 0.7 5.05u 1.0 6u 1.0 6.05u 1.1)
vpin_dac   pin_dac   0  pwl(0 0.4 4u 0.4 4.05u 0.7 5u 0.7 5.05u 1.0 6u 1.0 6.05u 1.1)

.control
set num_threads=1
set vds = "[vds]"
set vdsat = "[vdsat]"
set nmos = "msky130_fd_pr__nfet_01v8_lvt"
set pmos = "msky130_fd_pr__pfet_01v8_lvt"

save i(vm_ota) i(vm_cmfb) i(vm_dac) i(vdd_load) i(vpin_ota) i(vpin_cmfb) i(vpin_dac) v(en)
foreach dev xm1 xm2 xm5 xm6
  save @m.xload.{$dev}.$nmos$vds @m.xload.{$dev}.$nmos$vdsat
end
foreach dev xm3 xm4 xm7 xm8 xm9 xm10 xm11 xm12
  save @m.xload.{$dev}.$pmos$vds @m.xload.{$dev}.$pmos$vdsat
end
tran 2n 7u 0 5n

let i_ota  = i(vm_ota)
let i_cmfb = i(vm_cmfb)
let i_dac  = i(vm_dac)
let i_sup  = -i(vdd_load)
let t_en   = 2e-6
let failed = 0

* ----------------------------------------------------------------------------
* Supply current, off and on
* ----------------------------------------------------------------------------

let m_off = 1e30
let m_on  = 1e30
meas tran m_off avg i_sup from=1.5u to=1.9u
meas tran m_on  avg i_sup from=6.5u to=7u
if m_off > 1e29
  let failed = failed + 1
end
if m_on > 1e29
  let failed = failed + 1
end

* ----------------------------------------------------------------------------
* Start-up: last entry of any output into 1% of its final value
* ----------------------------------------------------------------------------

let startup = 0
foreach out i_ota i_cmfb i_dac
  let m_final = 1e30
  meas tran m_final avg $out from=6.5u to=7u
  if m_final > 1e29
    let failed = failed + 1
  else
    let error = abs($out / m_final - 1)
    let m_settle = 1e30
    meas tran m_settle when error=0.01 cross=last
    if m_settle > 1e29
      let failed = failed + 1
    else
      if m_settle - t_en > startup
        let startup = m_settle - t_en
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Headroom: smallest |vds| - |vdsat| in the tree, 1.5 us after enable
* ----------------------------------------------------------------------------

let headroom = 1e30
foreach dev xm1.$nmos xm2.$nmos xm5.$nmos xm6.$nmos xm3.$pmos xm4.$pmos xm7.$pmos xm8.$pmos xm9.$pmos xm10.$pmos xm11.$pmos xm12.$pmos
  let margin = abs(@m.xload.$dev$vds) - abs(@m.xload.$dev$vdsat)
  let m_margin = 1e30
  meas tran m_margin find margin at=3.5u
  if m_margin > 1e29
    let failed = failed + 1
  else
    if m_margin < headroom
      let headroom = m_margin
    end
  end
end

* ----------------------------------------------------------------------------
* Output currents at forced pin voltages
* ----------------------------------------------------------------------------

let i_pin_ota  = i(vpin_ota)
let i_pin_cmfb = i(vpin_cmfb)
let i_pin_dac  = i(vpin_dac)
let m_ota_0v4  = 1e30
let m_ota_0v7  = 1e30
let m_ota_1v0  = 1e30
let m_cmfb_0v4 = 1e30
let m_cmfb_0v7 = 1e30
let m_cmfb_1v0 = 1e30
let m_dac_0v4  = 1e30
let m_dac_0v7  = 1e30
let m_dac_1v0  = 1e30
let m_dac_1v1  = 1e30
meas tran m_ota_0v4   avg i_pin_ota   from=3.7u to=3.9u
meas tran m_ota_0v7   avg i_pin_ota   from=4.7u to=4.9u
meas tran m_ota_1v0   avg i_pin_ota   from=5.7u to=5.9u
meas tran m_cmfb_0v4  avg i_pin_cmfb  from=3.7u to=3.9u
meas tran m_cmfb_0v7  avg i_pin_cmfb  from=4.7u to=4.9u
meas tran m_cmfb_1v0  avg i_pin_cmfb  from=5.7u to=5.9u
meas tran m_dac_0v4   avg i_pin_dac   from=3.7u to=3.9u
meas tran m_dac_0v7   avg i_pin_dac   from=4.7u to=4.9u
meas tran m_dac_1v0   avg i_pin_dac   from=5.7u to=5.9u
meas tran m_dac_1v1   avg i_pin_dac   from=6.7u to=6.9u
foreach value $&m_ota_0v4 $&m_ota_0v7 $&m_ota_1v0 $&m_cmfb_0v4 $&m_cmfb_0v7 $&m_cmfb_1v0 $&m_dac_0v4 $&m_dac_0v7 $&m_dac_1v0 $&m_dac_1v1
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
  let bias_off_na      = m_off * 1e9
  let bias_supply_ua   = m_on * 1e6
  let bias_startup_us  = startup * 1e6
  let bias_headroom_mv = headroom * 1e3
  let bias_ota_0v4_ua  = m_ota_0v4 * 1e6
  let bias_ota_0v7_ua  = m_ota_0v7 * 1e6
  let bias_ota_1v0_ua  = m_ota_1v0 * 1e6
  let bias_cmfb_0v4_ua = m_cmfb_0v4 * 1e6
  let bias_cmfb_0v7_ua = m_cmfb_0v7 * 1e6
  let bias_cmfb_1v0_ua = m_cmfb_1v0 * 1e6
  let bias_dac_0v4_ua  = m_dac_0v4 * 1e6
  let bias_dac_0v7_ua  = m_dac_0v7 * 1e6
  let bias_dac_1v0_ua  = m_dac_1v0 * 1e6
  let bias_dac_1v1_ua  = m_dac_1v1 * 1e6
  echo "bias_off_na = $&bias_off_na"
  echo "bias_supply_ua = $&bias_supply_ua"
  echo "bias_startup_us = $&bias_startup_us"
  echo "bias_headroom_mv = $&bias_headroom_mv"
  echo "bias_ota_0v4_ua = $&bias_ota_0v4_ua"
  echo "bias_ota_0v7_ua = $&bias_ota_0v7_ua"
  echo "bias_ota_1v0_ua = $&bias_ota_1v0_ua"
  echo "bias_cmfb_0v4_ua = $&bias_cmfb_0v4_ua"
  echo "bias_cmfb_0v7_ua = $&bias_cmfb_0v7_ua"
  echo "bias_cmfb_1v0_ua = $&bias_cmfb_1v0_ua"
  echo "bias_dac_0v4_ua = $&bias_dac_0v4_ua"
  echo "bias_dac_0v7_ua = $&bias_dac_0v7_ua"
  echo "bias_dac_1v0_ua = $&bias_dac_1v0_ua"
  echo "bias_dac_1v1_ua = $&bias_dac_1v1_ua"
end
.endc
.end
