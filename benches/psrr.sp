thule-null supply to differential output gain at 1 MHz
* ============================================================================
* psrr.sp                 supply gain, DAC at mid-code
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iin=0
.include ../spice/thule_null.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd    vdd    0  dc {vdd} ac 1
vcm    cm     0  0.9
iref   vdd    ibias  10u

* ----------------------------------------------------------------------------
* Mixer model, one side each, no signal
* ----------------------------------------------------------------------------

iinp   cm   inp  {iin/2}
rmixp  inp  cm   5k
cmixp  inp  cm   2p
iinm   cm   inm  {-iin/2}
rmixm  inm  cm   5k
cmixm  inm  cm   2p

* ----------------------------------------------------------------------------
* Static controls: enabled, DAC at mid-code and done, comparator idle
* ----------------------------------------------------------------------------

ven    en_s   0    {vdd}
ren    en_s   en   50
vlow   low_s  0    0
rlow   low_s  low  50
vdone  done_s 0    {vdd}
rdone  done_s done 50

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inm outp outm outp outm cm ibias en
+ low low low low low low low done low low cmp thule_null_blocks
cloadp outp 0 2p
cloadm outm 0 2p

.control
set num_threads=1
save v(outp) v(outm)

* 1 V of ripple on vdd alone
ac lin 1 1meg 1meg
let supply_gain_db = db(v(outp) - v(outm))
let supply_cm_gain_db = db((v(outp) + v(outm)) / 2)
echo "supply_gain_db = $&supply_gain_db"
echo "supply_cm_gain_db = $&supply_cm_gain_db"
.endc
.end
