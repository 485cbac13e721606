thule-null model parameters: transimpedance and output noise
* ============================================================================
* model_amp.sp            transimpedance and output noise spectrum
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/thule_null.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcm    cm     0  0.9
iref   vdd    ibias  10u

* ----------------------------------------------------------------------------
* Mixer model, one side each, no input current
* ----------------------------------------------------------------------------

* The 5 kOhm is silent because the output noise here is the amplifier's own,
* as in the noise row.
iinp   cm   inp  dc 0 ac 1
rmixp  inp  cm   5k noisy=0
cmixp  inp  cm   2p
iinm   cm   inm  dc 0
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

* output noise over the band that the comparator sees, 500 kHz included
noise v(outp, outm) iinp dec 20 1k 1g 1
setplot noise1
set wr_singlescale
wrdata output_noise.txt onoise_spectrum inoise_spectrum

* the noise source is on inp alone, so 1 A of it is 1 A of iin
save v(outp) v(outm)
ac lin 1 10k 10k
let zt_ohm = mag(v(outp) - v(outm))
echo "zt_ohm = $&zt_ohm"
.endc
.end
