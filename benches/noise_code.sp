thule-null input-referred current noise at the code that nulls the leakage
* ============================================================================
* noise_code.sp           input noise, DAC at the nulling code
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 sign=1 magnitude=40

* The mixer brings the leakage that the code nulls, so the output rests at
* zero as it does after a calibration.
.param leakage = {(2 * sign - 1) * magnitude * 0.25u}
.param b5 = {floor(magnitude / 32) - 2 * floor(magnitude / 64)}
.param b4 = {floor(magnitude / 16) - 2 * floor(magnitude / 32)}
.param b3 = {floor(magnitude / 8) - 2 * floor(magnitude / 16)}
.param b2 = {floor(magnitude / 4) - 2 * floor(magnitude / 8)}
.param b1 = {floor(magnitude / 2) - 2 * floor(magnitude / 4)}
.param b0 = {magnitude - 2 * floor(magnitude / 2)}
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

iinp   cm   inp  dc {leakage/2} ac 1
rmixp  inp  cm   5k noisy=0
cmixp  inp  cm   2p
iinm   cm   inm  dc {-leakage/2}
rmixm  inm  cm   5k noisy=0
cmixm  inm  cm   2p

* ----------------------------------------------------------------------------
* Static controls: enabled, calibrated code and done, comparator idle
* ----------------------------------------------------------------------------

ven    en_s     0  {vdd}
ren    en_s     en     50
vcode6 code6_s  0  {vdd * sign}
rcode6 code6_s  code6  50
vcode5 code5_s  0  {vdd * b5}
rcode5 code5_s  code5  50
vcode4 code4_s  0  {vdd * b4}
rcode4 code4_s  code4  50
vcode3 code3_s  0  {vdd * b3}
rcode3 code3_s  code3  50
vcode2 code2_s  0  {vdd * b2}
rcode2 code2_s  code2  50
vcode1 code1_s  0  {vdd * b1}
rcode1 code1_s  code1  50
vcode0 code0_s  0  {vdd * b0}
rcode0 code0_s  code0  50
vlow   low_s    0  0
rlow   low_s    low    50
vdone  done_s   0  {vdd}
rdone  done_s   done   50

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inm outp outm outp outm cm ibias en
+ code6 code5 code4 code3 code2 code1 code0 done low low cmp thule_null_blocks
cloadp outp 0 2p
cloadm outm 0 2p

.control
set num_threads=1

* The noise input is the source on inp alone, whose current is all of iin,
* so inoise is the input-referred current noise. Each figure is echoed as
* soon as its analysis ends, because every analysis opens a new plot.
noise v(outp, outm) iinp lin 1 500k 500k 1
let in_pa_rthz = 1e12 * inoise_spectrum
echo "in_pa_rthz = $&in_pa_rthz"
print all > noise_contributions.txt

noise v(outp, outm) iinp lin 1 10k 10k 1
let in_10k_pa_rthz = 1e12 * inoise_spectrum
echo "in_10k_pa_rthz = $&in_10k_pa_rthz"

noise v(outp, outm) iinp lin 1 40k 40k 1
let in_40k_pa_rthz = 1e12 * inoise_spectrum
echo "in_40k_pa_rthz = $&in_40k_pa_rthz"

* rms over the widest reader channel
noise v(outp, outm) iinp dec 20 10k 1.28meg
let in_int_na = 1e9 * inoise_total
echo "in_int_na = $&in_int_na"
.endc
.end
