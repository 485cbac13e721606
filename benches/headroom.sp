thule-null headroom of the OTA and CMFB devices after enable
* ============================================================================
* headroom.sp             smallest vds - vdsat after enable
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iin=0 t_en=1u
.include ../spice/thule_null.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    cm     0  0.9
iref   vdd    ibias  10u

* ----------------------------------------------------------------------------
* Mixer model, one side each
* ----------------------------------------------------------------------------

iinp   cm   inp  {iin/2}
rmixp  inp  cm   5k
cmixp  inp  cm   2p
iinm   cm   inm  {-iin/2}
rmixm  inm  cm   5k
cmixm  inm  cm   2p

* ----------------------------------------------------------------------------
* Enable rising through 50 ohm, DAC at mid-code, comparator idle
* ----------------------------------------------------------------------------

ven    en_s   0    pulse(0 {vdd} {t_en} 1n 1n 1 2)
ren    en_s   en   50
vlow   low_s  0    0
rlow   low_s  low  50

* ----------------------------------------------------------------------------
* Schematic core with the bias tree and DAC
* ----------------------------------------------------------------------------

* The drawn core is extracted for capacitance only, so its operating point is
* that of the schematic. The schematic blocks are placed here by name because
* the extracted core renumbers its devices, which @m probes cannot follow.
xota      vdd 0 inp inm outp outm cmc ib_ota en tia_ota
xcmfb     vdd 0 outp outm cm cmc ib_cmfb      tia_cmfb
xfeedback 0 inp inm outp outm                 tia_feedback
xdac      vdd 0 inp inm low low low low low low low ib_dac en low tia_dac
xbias     vdd 0 ibias en ib_ota ib_cmfb ib_dac tia_bias
cloadp    outp 0 2p
cloadm    outm 0 2p

.control
set num_threads=1
save v(outp) v(outm)

* KLU, as in the calibration deck
option klu
* The device parameters are read at the last time point, 6 us after enable.
tran 5n 7u

* Parameters of every OTA and CMFB device, by model. An unknown device name
* is an ngspice error, which voids the run rather than the figure going stale.

* OTA
let ota_headroom_mv = 1e6
foreach dev xm1 xm2
  let margin = 1000 * (@m.xota.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xota.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "ota $dev vds-vdsat $&margin mV"
  if margin < ota_headroom_mv
    let ota_headroom_mv = margin
  end
end
foreach dev xm3 xm4 xm5 xm6 xm7 xm8 xm14
  let margin = 1000 * (@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "ota $dev vds-vdsat $&margin mV"
  if margin < ota_headroom_mv
    let ota_headroom_mv = margin
  end
end
foreach dev xm9 xm10 xm11 xm12 xm13
  let margin = 1000 * (@m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "ota $dev vds-vdsat $&margin mV"
  if margin < ota_headroom_mv
    let ota_headroom_mv = margin
  end
end

* CMFB
let cmfb_headroom_mv = 1e6
foreach dev xm1 xm2 xm3 xm4
  let margin = 1000 * (@m.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "cmfb $dev vds-vdsat $&margin mV"
  if margin < cmfb_headroom_mv
    let cmfb_headroom_mv = margin
  end
end
foreach dev xm5 xm6 xm7 xm8 xm9
  let margin = 1000 * (@m.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "cmfb $dev vds-vdsat $&margin mV"
  if margin < cmfb_headroom_mv
    let cmfb_headroom_mv = margin
  end
end
foreach dev xm10 xm11
  let margin = 1000 * (@m.xcmfb.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcmfb.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "cmfb $dev vds-vdsat $&margin mV"
  if margin < cmfb_headroom_mv
    let cmfb_headroom_mv = margin
  end
end

echo "ota_headroom_mv = $&ota_headroom_mv"
echo "cmfb_headroom_mv = $&cmfb_headroom_mv"
.endc
.end
