tia_core mismatch bench: input-referred OTA offset in closed loop
* ============================================================================
* ota_mm.sp               OTA offset of tia_core, one mismatch sample
* ============================================================================

.include ../spice/tia_core.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, common mode and bias currents
* ----------------------------------------------------------------------------

vdd     vdd  0        {vdd}
vcm     cm   0        0.9
iota    vdd  ib_ota   10u
icmfb   vdd  ib_cmfb  10u
ven     en   0        {vdd}

* ----------------------------------------------------------------------------
* Mixer model, one side each, no input current
* ----------------------------------------------------------------------------

rmixp   inp  cm  5k
cmixp   inp  cm  2p
rmixm   inm  cm  5k
cmixm   inm  cm  2p

* ----------------------------------------------------------------------------
* Core with both loops closed, and the next filter's load
* ----------------------------------------------------------------------------

xcore   vdd 0 inp inm outp outm outp outm cm ib_ota ib_cmfb en tia_core
cloadp  outp  0  2p
cloadm  outm  0  2p

.control
set num_threads=1
save v(outp) v(outm) v(inp) v(inm)

op

let out_cm = (v(outp) + v(outm)) / 2
let in_cm  = (v(inp) + v(inm)) / 2

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* Print no figure when the output common mode is far from vcm, because the
* operating point found is then not the amplifier's working one.
if abs(out_cm - 0.9) > 0.2
  echo "error: output common mode at $&out_cm V, not near vcm"
else
  * Closed-loop gain 1 + Rf/Rs with the nominal Rf = 20 kOhm and Rs = 5 kOhm.
  let out_offset_mv = 1000 * (v(outp) - v(outm))
  let ota_offset_mv = out_offset_mv / (1 + 20e3 / 5e3)
  let out_cm_mv     = 1000 * out_cm
  let in_cm_mv      = 1000 * in_cm
  echo "out_offset_mv = $&out_offset_mv"
  echo "ota_offset_mv = $&ota_offset_mv"
  echo "out_cm_mv = $&out_cm_mv"
  echo "in_cm_mv = $&in_cm_mv"
end
.endc

.end
