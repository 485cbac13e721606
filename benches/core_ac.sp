thule-null core transimpedance, core alone
* ============================================================================
* core_ac.sp              core transimpedance, 10 kHz to 1.3 MHz
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../build/core/tia_core.spice

* ----------------------------------------------------------------------------
* Supplies, references and bias currents
* ----------------------------------------------------------------------------

vdd    vdd  0  {vdd}
vcm    cm   0  0.9
iota   vdd  ib_ota   10u
icmfb  vdd  ib_cmfb  10u
ven    en   0  {vdd}

* ----------------------------------------------------------------------------
* Mixer model, one side each, driven differentially
* ----------------------------------------------------------------------------

iinp   cm   inp  dc 0 ac 0.5
rmixp  inp  cm   5k
cmixp  inp  cm   2p
iinm   cm   inm  dc 0 ac 0.5 180
rmixm  inm  cm   5k
cmixm  inm  cm   2p

* ----------------------------------------------------------------------------
* Core with both loops closed at its pins, and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inm outp outm outp outm cm ib_ota ib_cmfb en tia_core
cloadp outp 0 2p
cloadm outm 0 2p

.control
set num_threads=1
save v(outp) v(outm)

* 1 A of differential input current, so the output is the transimpedance
ac dec 50 10k 1.3meg
let zt_db = db(v(outp) - v(outm))
let zt_min_dbohm = vecmin(zt_db)
let zt_max_dbohm = vecmax(zt_db)
echo "zt_min_dbohm = $&zt_min_dbohm"
echo "zt_max_dbohm = $&zt_max_dbohm"
.endc
.end
