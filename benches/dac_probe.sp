tia_dac schematic at full scale: headroom, switch drop, total current
* ============================================================================
* dac_probe.sp            tia_dac devices probed at full scale
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/tia_bias.spice
.include ../build/xschem/tia_dac_schematic.spice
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

* en rises at 1 us with the magnitude at 0 and done low. Full scale of
* sign 1 from 5 us, of sign 0 from 6 us, then magnitude 0 from 7 us.
ven     en_src     0  pwl(0 0 1u 0 1.001u {vdd})
vcode6  code6_src  0  pwl(0 {vdd} 6u {vdd} 6.001u 0)
vcode   code_src   0  pwl(0 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0)
ren     en_src     en     50
rcode6  code6_src  code6  50
rcode   code_src   code   50

* ----------------------------------------------------------------------------
* Bias tree and schematic DAC
* ----------------------------------------------------------------------------

* The device probes below need the schematic, so this copy goes by its own
* name.
xbias  vdd 0 ibias en ib_ota ib_cmfb ib_dac tia_bias
xdac   vdd 0 inp inm code6 code code code code code code ib_dac en 0 tia_dac_schematic

* the other bias outputs into their blocks' diodes
xld_ota   ib_ota   ib_ota   0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4
xld_cmfb  ib_cmfb  ib_cmfb  0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4

.control
set num_threads=1
set vds = "[vds]"
set vdsat = "[vdsat]"
set id = "[id]"
set nmos = "msky130_fd_pr__nfet_01v8_lvt"

save i(vinp) i(vinm)
foreach dev xmra xmcr xms0a xms1a xms2a xms3a xms4a xms5a xmc0 xmc1 xmc2 xmc3 xmc4 xmc5
  save @m.xdac.{$dev}.$nmos$vds @m.xdac.{$dev}.$nmos$vdsat
end
foreach k 0 1 2 3 4 5
  save @m.xdac.xmsp{$k}.$nmos$vds @m.xdac.xmsm{$k}.$nmos$vds @m.xdac.xmsd{$k}.$nmos$id
end

* Gear: trapezoidal ringing on the held-input currents reads as a current
* error of several percent.
option method=gear
tran 1n 8u 0 10n

* Currents sunk from each input and through the dump switches. The dump is
* summed over its switches so that leakage of the decoding gates stays out.
let i_inp  = -i(vinp)
let i_inm  = -i(vinm)
let i_dump = 0
foreach k 0 1 2 3 4 5
  let i_dump = i_dump + @m.xdac.xmsd{$k}.$nmos$id
end
let i_all  = i_inp + i_inm + i_dump
let failed = 0

* ----------------------------------------------------------------------------
* Total sunk current (inputs and dump) against code
* ----------------------------------------------------------------------------

* Each unit's current depends only on where its switch sends it, so the
* total spans its whole range between magnitude 0 and full scale.
let total_min = 1e30
let total_max = -1e30
foreach start 5.8e-6 6.8e-6 7.8e-6
  let stop = $start + 0.2e-6
  let m_total = 1e30
  meas tran m_total avg i_all from=$start to=$&stop
  if m_total > 1e29
    let failed = failed + 1
  else
    if m_total < total_min
      let total_min = m_total
    end
    if m_total > total_max
      let total_max = m_total
    end
  end
end

* ----------------------------------------------------------------------------
* Headroom of sinks and cascodes, switch drop, full scale of both signs
* ----------------------------------------------------------------------------

* For a stacked sink the top segment is probed: the stack saturates with it.
let headroom = 1e30
foreach dev xmra xmcr xms0a xms1a xms2a xms3a xms4a xms5a xmc0 xmc1 xmc2 xmc3 xmc4 xmc5
  let margin = @m.xdac.{$dev}.$nmos$vds - @m.xdac.{$dev}.$nmos$vdsat
  foreach time 5.9e-6 6.9e-6
    let m_margin = 1e30
    meas tran m_margin find margin at=$time
    if m_margin > 1e29
      let failed = failed + 1
    else
      if m_margin < headroom
        let headroom = m_margin
      end
    end
  end
end

let switch_vds = 0
foreach k 0 1 2 3 4 5
  let drop_inp = abs(@m.xdac.xmsp{$k}.$nmos$vds)
  let drop_inm = abs(@m.xdac.xmsm{$k}.$nmos$vds)
  let m_drop_inp = 1e30
  let m_drop_inm = 1e30
  meas tran m_drop_inp find drop_inp at=5.9u
  meas tran m_drop_inm find drop_inm at=6.9u
  foreach value $&m_drop_inp $&m_drop_inm
    if $value > 1e29
      let failed = failed + 1
    else
      if $value > switch_vds
        let switch_vds = $value
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if failed > 0
  echo "error: $&failed measures found no point"
else
  let dac_total_change_na  = (total_max - total_min) * 1e9
  let dac_sink_headroom_mv = headroom * 1e3
  let dac_switch_vds_mv    = switch_vds * 1e3
  echo "dac_total_change_na = $&dac_total_change_na"
  echo "dac_sink_headroom_mv = $&dac_sink_headroom_mv"
  echo "dac_switch_vds_mv = $&dac_switch_vds_mv"
end
.endc
.end
