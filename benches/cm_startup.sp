thule-null start-up of the common-mode loop from outputs held at a rail
* ============================================================================
* cm_startup.sp           output common-mode start-up from a rail
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iin=0 rail=0 t_en=1u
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
* Enable and output hold, released together
* ----------------------------------------------------------------------------

* rail 0 holds both outputs at vss, rail 1 at vdd
ven    en_s    0  pulse(0 {vdd} {t_en} 1n 1n 1 2)
ren    en_s    en      50
vholdn holdn_s 0  pulse({vdd * (1 - rail)} 0 {t_en} 1n 1n 1 2)
rholdn holdn_s holdn   50
vholdp holdp_s 0  pulse({vdd * (1 - rail)} {vdd} {t_en} 1n 1n 1 2)
rholdp holdp_s holdp   50

* The switch toward the other rail stays off throughout.
xswnp  outp  holdn  0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=10
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xswnm  outm  holdn  0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=10
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xswpp  outp  holdp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=20
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xswpm  outm  holdp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=20
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* DAC at mid-code, done low as in the search, comparator idle
vlow   low_s  0    0
rlow   low_s  low  50

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inm outp outm outp outm cm ibias en
+ low low low low low low low low low low cmp thule_null_blocks
cloadp outp 0 2p
cloadm outm 0 2p

.control
set num_threads=1
save v(outp) v(outm) v(en)

* KLU, as in the calibration deck
option klu
tran 1n 10u 0 10n

let cm_error = abs((v(outp) + v(outm)) / 2 - 0.9)
let half = vecmax(v(en)) / 2

* en edge, last crossing of the 10 mV band, and the error at the end
meas tran t_edge when v(en)=$&half rise=1
meas tran t_band when cm_error=0.01 cross=last
meas tran error_end avg cm_error from=9.8u to=10u
let cm_error_end_mv = error_end * 1e3

* Outside the band at the end, the last crossing is an exit, so the run is
* failed rather than timed.
if error_end < 0.01
  let cm_settle_us = (t_band - t_edge) * 1e6
  echo "cm_settle_us = $&cm_settle_us"
  echo "cm_error_end_mv = $&cm_error_end_mv"
else
  echo "error: output common mode $&cm_error_end_mv mV from vcm at 10 us"
end
.endc
.end
