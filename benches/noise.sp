thule-null input-referred current noise at 500 kHz
* ============================================================================
* noise.sp                input-referred noise, DAC at mid-code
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
* Mixer model, one side each, with noiseless resistors
* ----------------------------------------------------------------------------

iinp   cm   inp  dc {iin/2} ac 1
rmixp  inp  cm   5k noisy=0
cmixp  inp  cm   2p
iinm   cm   inm  dc {-iin/2}
rmixm  inm  cm   5k noisy=0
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

* The noise input is the source on inp alone, whose current is all of iin.
noise v(outp, outm) iinp lin 1 500k 500k 1
let onoise_vrthz = onoise_spectrum

* contribution of every device, V/rtHz at the output
print all > noise_contributions.txt

save v(outp) v(outm)
ac lin 1 500k 500k
let zt = mag(v(outp) - v(outm))
let in_pa_rthz = 1e12 * noise1.onoise_vrthz / zt
echo "in_pa_rthz = $&in_pa_rthz"
.endc
.end
