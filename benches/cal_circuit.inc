* ============================================================================
* cal_circuit.inc         whole-circuit calibration testbench body
* ============================================================================

.include ../spice/thule_null.spice
.include ../spice/cal_logic.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

* The logic buffers and the reference get their own sources, so their
* currents are logged apart.
vdd    vdd    0  {vdd}
vddl   vddl   0  {vdd}
vref   vref   0  {vdd}
vcm    cm     0  0.9
iref   vref   ibias_s 10u
rref   ibias_s ibias  50

* ----------------------------------------------------------------------------
* Mixer model, one side each
* ----------------------------------------------------------------------------

iinp   cm  inp  {iin/2}
rmixp  inp cm   5k
cmixp  inp cm   2p
iinm   cm  inm  {-iin/2}
rmixm  inm cm   5k
cmixm  inm cm   2p

* ----------------------------------------------------------------------------
* Clock, enable and reset through 50 ohm
* ----------------------------------------------------------------------------

vclk   clk_s  0  pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk   clk_s  clk  50
ven    en_s   0  pulse(0 {vdd} {t_en} 1n 1n {t_on} 2)
ren    en_s   en   50
vrst   rst_s  0  pulse(0 {vdd} {t_rst} 1n 1n 1 2)
rrst   rst_s  rst_n 50

* track at the deck's level: low in the calibration decks, so that the code
* holds from done, and high in the tracking deck
vtrack track  0  {track_level}

* ----------------------------------------------------------------------------
* Device under test, state machine and loads
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inm outp outm cm ibias en
+ code6 code5 code4 code3 code2 code1 code0 done clk cmp_en cmp thule_null
xlogic vddl 0 clk rst_n en cmp track code6 code5 code4 code3 code2 code1 code0 cmp_en done cal_logic
cloadp outp 0 2p
cloadm outm 0 2p
