thule-null transimpedance across the reader channel band
* ============================================================================
* ac.sp                   transimpedance, 10 kHz to 1.3 MHz
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iin=0
.include ../spice/thule_null.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    cm     0  0.9
iref   vdd    ibias  10u

* ----------------------------------------------------------------------------
* Mixer model, one side each, driven differentially
* ----------------------------------------------------------------------------

iinp   cm   inp  dc {iin/2} ac 0.5
rmixp  inp  cm   5k
cmixp  inp  cm   2p
iinm   cm   inm  dc {-iin/2} ac 0.5 180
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

* 1 A of differential input current, so the output is the transimpedance
ac dec 50 10k 1.3meg
let zt_db = db(v(outp) - v(outm))
let zt_min_dbohm = vecmin(zt_db)
let zt_max_dbohm = vecmax(zt_db)
echo "zt_min_dbohm = $&zt_min_dbohm"
echo "zt_max_dbohm = $&zt_max_dbohm"

* wider band for the datasheet curve
set wr_singlescale
ac dec 20 1k 100meg
let zt_curve = v(outp) - v(outm)
wrdata zt_curve.txt zt_curve
.endc
.end
