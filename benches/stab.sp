thule-null loop stability, Tian probes at the OTA outputs
* ============================================================================
* stab.sp                 differential and common-mode loop gain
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
* Mixer model, one side each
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
* Tian probes between the OTA outputs and the output nodes
* ----------------------------------------------------------------------------

* The voltage probe has its positive side on the OTA output and the current
* probe injects there, which is the orientation that measure.tian expects.
vprbp  op_p  outp  dc 0 ac 0
vprbm  op_m  outm  dc 0 ac 0
iprbp  0     op_p  dc 0 ac 0
iprbm  0     op_m  dc 0 ac 0

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inm outp outm op_p op_m cm ibias en
+ low low low low low low low done low low cmp thule_null_blocks
cloadp outp 0 2p
cloadm outm 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(op_p) v(op_m) i(vprbp) i(vprbm) v(outp) v(outm) v(xdut.xcore.cmc)

* differential, voltage then current injection
alter @vprbp[acmag] = 1
alter @vprbm[acmag] = 1
alter @vprbm[acphase] = 180
ac dec 40 10k 2g
let vx = (v(op_p) - v(op_m)) / 2
let ix = (i(vprbp) - i(vprbm)) / 2
wrdata stab_dm_v.txt vx ix

alter @vprbp[acmag] = 0
alter @vprbm[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbm[acmag] = 1
alter @iprbm[acphase] = 180
ac dec 40 10k 2g
let vx = (v(op_p) - v(op_m)) / 2
let ix = (i(vprbp) - i(vprbm)) / 2
wrdata stab_dm_i.txt vx ix

* common mode, voltage then current injection
alter @iprbp[acmag] = 0
alter @iprbm[acmag] = 0
alter @iprbm[acphase] = 0
alter @vprbp[acmag] = 1
alter @vprbm[acmag] = 1
alter @vprbm[acphase] = 0
ac dec 40 10k 2g
let vx = (v(op_p) + v(op_m)) / 2
let ix = (i(vprbp) + i(vprbm)) / 2
wrdata stab_cm_v.txt vx ix

* DDA and CM mirror, output common mode to cmc: its pole is the mirror pole
let mirror_db = db(v(xdut.xcore.cmc) / (v(outp) + v(outm)) * 2)
let mirror_corner_db = mirror_db[0] - 3
meas ac mirror_pole_hz when mirror_db = mirror_corner_db fall=1
let cm_mirror_pole_mhz = mirror_pole_hz / 1e6
echo "cm_mirror_pole_mhz = $&cm_mirror_pole_mhz"

alter @vprbp[acmag] = 0
alter @vprbm[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbm[acmag] = 1
ac dec 40 10k 2g
let vx = (v(op_p) + v(op_m)) / 2
let ix = (i(vprbp) + i(vprbm)) / 2
wrdata stab_cm_i.txt vx ix
.endc
.end
