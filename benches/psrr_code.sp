thule-null supply gain at the calibrated codes, magnitudes 40 and 63
* ============================================================================
* psrr_code.sp            supply gain, DAC at magnitude 40 and 63, each sign
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iin=10u
.include ../spice/thule_null.spice

.csparam half_cs={iin/2}
.csparam half_full_cs={63 * 0.25u / 2}
.csparam vdd_cs={vdd}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd    vdd    0  dc {vdd} ac 1
vcm    cm     0  0.9
iref   vdd    ibias  10u

* ----------------------------------------------------------------------------
* Mixer model, one side each, carrying the leakage that the code nulls
* ----------------------------------------------------------------------------

iinp   cm   inp  {iin/2}
rmixp  inp  cm   5k
cmixp  inp  cm   2p
iinm   cm   inm  {-iin/2}
rmixm  inm  cm   5k
cmixm  inm  cm   2p

* ----------------------------------------------------------------------------
* Static controls: enabled, magnitude 40 (code5, code3), done, comparator idle
* ----------------------------------------------------------------------------

ven    en_s    0     {vdd}
ren    en_s    en    50
vhigh  high_s  0     {vdd}
rhigh  high_s  high  50
vsign  sign_s  0     {vdd}
rsign  sign_s  sign  50
vfill  fill_s  0     0
rfill  fill_s  fill  50
vlow   low_s   0     0
rlow   low_s   low   50
vdone  done_s  0     {vdd}
rdone  done_s  done  50

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inm outp outm outp outm cm ibias en
+ sign high fill high fill fill fill done low low cmp thule_null_blocks
cloadp outp 0 2p
cloadm outm 0 2p

.control
set num_threads=1
save v(outp) v(outm)

* Sign 1 sinks 10 uA from inp, so the mixer brings +10 uA.
ac lin 1 1meg 1meg
let supply_gain_pos_db = db(v(outp) - v(outm))

* Sign 0 sinks from inm, against -10 uA.
alter vsign dc = 0
alter iinp dc = -$&half_cs
alter iinm dc = $&half_cs
ac lin 1 1meg 1meg
let supply_gain_neg_db = db(v(outp) - v(outm))

* Magnitude 63 (code4, code2 to code0 filled in) against -15.75 uA, then
* sign 1 against +15.75 uA.
alter vfill dc = $&vdd_cs
alter iinp dc = -$&half_full_cs
alter iinm dc = $&half_full_cs
ac lin 1 1meg 1meg
let supply_gain_neg63_db = db(v(outp) - v(outm))

alter vsign dc = $&vdd_cs
alter iinp dc = $&half_full_cs
alter iinm dc = -$&half_full_cs
ac lin 1 1meg 1meg
let supply_gain_pos63_db = db(v(outp) - v(outm))

echo "supply_gain_pos_db = $&ac1.supply_gain_pos_db"
echo "supply_gain_neg_db = $&ac2.supply_gain_neg_db"
echo "supply_gain_pos63_db = $&supply_gain_pos63_db"
echo "supply_gain_neg63_db = $&ac3.supply_gain_neg63_db"
.endc
.end
