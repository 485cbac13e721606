# ============================================================================
# tia_bias.tcl            Magic layout of the bias mirror tree
# ============================================================================

source layout/helpers.tcl

# ----------------------------------------------------------------------------
# Local helpers
# ----------------------------------------------------------------------------

# Dummy with gate, drain and source shorted in m1, then taken to vss
proc dummy {name x y w l yvss} {
    mos $name nfet_01v8_lvt $x $y $w $l 1
    rect metal1 [expr {$x + 0.03}] [expr {$y + 0.05}] \
                [expr {$x + $l + 0.55}] [expr {$y + $w + 0.83}]
    via via1 [expr {$x + 0.29 + $l / 2.0}] $yvss
    point vss $yvss [expr {$x + 0.29 + $l / 2.0}]
}

# ============================================================================
# Layout: NMOS band below, PMOS band in its n-well above
# ============================================================================

drc off
load tia_bias

set yn   2.3
set ysw  8.6
set ys   15.5
set yp   17.7

set ynbias  [expr {$yn + 0.115}]
set ypcas   4.6
set yref    5.6
set yvss    7.6
set yibias  [expr {$yn + 10.765}]

# ----------------------------------------------------------------------------
# Resistors: R1 (25 kOhm) and R2 (20 kOhm) along the band
# ----------------------------------------------------------------------------

hres r1 1.2 [expr {$ynbias - 0.175}] 24.2
hres r2 1.2 [expr {$ypcas - 0.175}] 19

head r1 end1 ibias
head r1 end2 nbias
head r2 end1 pbias
head r2 end2 pcas

# ----------------------------------------------------------------------------
# NMOS row: dummy, M1, M2 and M6, M5, dummy
# ----------------------------------------------------------------------------

dummy dl   47.0  $yn  10  1.0  $yvss
mos m1     nfet_01v8_lvt  49.2  $yn  10  1.0  1
mos m2m6   nfet_01v8_lvt  51.4  $yn  10  2.0  2
mos m5     nfet_01v8_lvt  56.9  $yn  10  1.0  1  1
dummy dr   59.1  $yn  10  1.0  $yvss

gate m1 top ibias
gate m5 top ibias
gate m2m6 bottom nbias

# M1's drain meets nbias under its own gate pad through an m2 stub
set x [lindex $dev(m1,drain) 0]
landing nbias $x 3.2
rect metal2 [expr {$x - 0.13}] $ynbias [expr {$x + 0.13}] 3.2
point nbias $ynbias $x

sd m1 source ref $yref
landing ref [lindex $dev(m2m6,drain) 0] $yref
landing sink [lindex $dev(m2m6,drain) 1] $yref
sd m5 source sink $yref
sd m2m6 source vss $yvss
sd m5 drain pcas $ypcas

# ----------------------------------------------------------------------------
# Enable switches: pairs with their vss sources facing
# ----------------------------------------------------------------------------

# Each pair's sources are bridged in m1 and dropped to the ring below.
set ydrain [expr {$ysw + 0.66}]
foreach {left right xl xr} {
    m14 m15  30.0  31.93
    m16 m19  34.26 36.19
    m20 m21  38.87 41.15
} {
    foreach name [list $left $right] x [list $xl $xr] flip {0 1} {
        switch $name {
            m15     {set w 1.0;  set l 0.15}
            m19 -
            m20 -
            m21     {set w 0.42; set l 0.5}
            default {set w 0.42; set l 0.15}
        }
        mos $name nfet_01v8 $x $ysw $w $l 1 $flip

        # A 0.15 um gate bar is narrower than its via, and the unused top
        # pad is under the m1 area rule, so both pads are widened.
        if {$l < 0.2} {
            set xg [lindex $dev($name,gates) 0]
            rect metal1 [expr {$xg - 0.145}] [expr {$ysw - 0.05}] \
                        [expr {$xg + 0.145}] [expr {$ysw + 0.28}]
            rect metal1 [expr {$xg - 0.2}] [expr {$ysw + $w + 0.6}] \
                        [expr {$xg + 0.2}] [expr {$ysw + $w + 0.83}]
        }
    }
    set xs1 [lindex $dev($left,source) 0]
    set xs2 [lindex $dev($right,source) 0]
    set xmid [expr {($xs1 + $xs2) / 2}]
    rect metal1 [expr {$xs1 - 0.115}] [expr {$ysw + 0.44}] \
                [expr {$xs2 + 0.115}] [expr {$ysw + 0.86}]
    rect metal1 [expr {$xmid - 0.15}] 0.8 [expr {$xmid + 0.15}] [expr {$ysw + 0.86}]
}

gate m14 bottom en
foreach name {m15 m16 m19 m20 m21} {
    gate $name bottom en_n
}
foreach {name net} {m14 en_n  m15 ibias  m16 nbias  m19 ib_ota  m20 ib_cmfb  m21 ib_dac} {
    landing $net [lindex $dev($name,drain) 0] $ydrain
}

# ----------------------------------------------------------------------------
# PMOS enable switches: M13, then M17 and M18 sharing vdd
# ----------------------------------------------------------------------------

mos m13     pfet_01v8_lvt  31.8  $ys  1.0   1.0  1
mos m17m18  pfet_01v8_lvt  35.2  $ys  0.42  4.0  2

gate m13 bottom en
gate m17m18 bottom en

set ylow  [expr {$ys + 0.71}]
set yhigh [expr {$ys + 1.29}]
landing en_n  [lindex $dev(m13,drain) 0]     $yhigh
landing vdd   [lindex $dev(m13,source) 0]    $yhigh
landing pbias [lindex $dev(m17m18,drain) 0]  $ylow
landing vdd   [lindex $dev(m17m18,source) 0] $ylow
landing pcas  [lindex $dev(m17m18,drain) 1]  $ylow

# ----------------------------------------------------------------------------
# PMOS row: M3 and its copies (L 4), then M4 and its copies (L 1)
# ----------------------------------------------------------------------------

# Finger width of each L = 4 device, drawn as two single fingers
array set finger {m3 12  m7 12  m9 12  m11 12}

# Drain track of each mirror branch, and the cascode output it feeds
set yvdd [expr {$yp + 0.9}]
array set branch [list \
    m3  [list pdrain   [expr {$yp + 2.5}]  m4  pbias    [expr {$yp + 7.0}]] \
    m7  [list out_ota  [expr {$yp + 1.5}]  m8  ib_ota   [expr {$yp + 8.0}]] \
    m9  [list out_cmfb [expr {$yp + 3.5}]  m10 ib_cmfb  [expr {$yp + 9.0}]] \
    m11 [list out_dac  [expr {$yp + 4.5}]  m12 ib_dac   [expr {$yp + 10.0}]]]

# A B C D D C B A in both groups, each mirror image about its centre
set order {m3 m7 m9 m11 m11 m9 m7 m3}
foreach diode $order k {0 1 2 3 4 5 6 7} {
    lassign $branch($diode) node ynode cascode output yout
    set name $diode[incr unit($diode)]
    mos $name pfet_01v8_lvt [expr {5.08 * $k}] $yp $finger($diode) 4.0 1 [expr {$k > 3}]
    gate $name bottom pbias
    sd $name source vdd $yvdd
    sd $name drain $node $ynode

    set name $cascode[incr unit($cascode)]
    mos $name pfet_01v8_lvt [expr {40.9 + 3.3 * $k}] $yp 12 1.0 2 1
    gate $name top pcas
    sd $name source $node $ynode
    sd $name drain $output $yout
}

rect nwell -1.05 14.55 68.35 32.05
tapring ntap -0.6 15.0 67.9 31.6
foreach x {-0.6 67.9} {
    via via1 $x $yvdd
    point vdd $yvdd $x
}

# ----------------------------------------------------------------------------
# Substrate ring of the NMOS band
# ----------------------------------------------------------------------------

tapring ptap -0.6 0.8 67.9 13.8
via via1 67.9 $yvss
point vss $yvss 67.9

# ----------------------------------------------------------------------------
# Trunks between the bands
# ----------------------------------------------------------------------------

set yswgate [expr {$ysw + 0.115}]
set yen     [expr {$ys + 0.13}]
set ypgate  [expr {$yp + 0.13}]
set ycgate  [expr {$yp + 12.87}]

trunk ibias    1.0    [list $ynbias $yibias]
trunk pbias    2.9    [list $ypcas $ypgate]
trunk en       29.4   [list $yswgate $yen]
trunk en_n     31.33  [list $yswgate $ydrain $yhigh]
trunk ibias    33.3   [list $ydrain $yibias]
trunk vdd      34.1   [list $yhigh $yvdd]
trunk nbias    35.4   [list $ynbias $ydrain]
trunk pbias    36.6   [list $ylow $ypgate [expr {$yp + 7.0}]]
trunk ib_ota   37.9   [list $ydrain [expr {$yp + 8.0}]]
trunk ib_cmfb  39.6   [list $ydrain [expr {$yp + 9.0}]]
trunk vdd      40.9   [list $ylow $yvdd]
trunk ib_dac   42.8   [list $ydrain [expr {$yp + 10.0}]]
trunk pcas     67.4   [list $ypcas $ylow $ycgate]

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------

draw_tracks

foreach {net layer x y} [list \
    vdd      metal2  20.0   $yvdd \
    vss      metal2  62.0   $yvss \
    ibias    metal2  20.0   $yibias \
    en       metal3  29.4   12.0 \
    ib_ota   metal2  50.0   [expr {$yp + 8.0}] \
    ib_cmfb  metal2  50.0   [expr {$yp + 9.0}] \
    ib_dac   metal2  50.0   [expr {$yp + 10.0}]] {
    pin $net $layer $x $y
}

file mkdir build/layout
gds write build/layout/tia_bias.gds
quit -noprompt
