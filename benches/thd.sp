thule-null distortion at 1 Vpp differential output, 200 kHz
* ============================================================================
* thd.sp                  output record for the distortion measure
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 iin=0 ipeak=25u fsig=200k
.include ../spice/thule_null.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    cm     0  0.9
iref   vdd    ibias  10u

* ----------------------------------------------------------------------------
* Mixer model, one side each, 25 uA peak differential at 200 kHz
* ----------------------------------------------------------------------------

iinp   cm   inp  sin({iin/2} {ipeak/2} {fsig})
rmixp  inp  cm   5k
cmixp  inp  cm   2p
iinm   cm   inm  sin({-iin/2} {-ipeak/2} {fsig})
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

.csparam period_cs={1/fsig}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outm)

* One period to settle, then four whole periods on a uniform 5 ns grid
let t_start = period_cs
let t_stop = 5 * period_cs
* KLU, as in the calibration deck
option klu
tran 5n $&t_stop $&t_start 5n
linearize v(outp) v(outm)
let vout = v(outp) - v(outm)
wrdata thd_vout.txt vout
.endc
.end
