# ============================================================================
# tia_comparator.tcl      Magic layout of the StrongARM comparator
# ============================================================================

source layout/helpers.tcl

# ----------------------------------------------------------------------------
# Local helpers
# ----------------------------------------------------------------------------

# Rows of the upper band
set nrow  15.1
set prow  21.6
set vss_y 14.6
set vdd_y 27.3

# m2 levels of the nets that reach gate lines between the rows
array set level {
    set    19.3
    cmp_en 17.2  reset 17.2
    clk_n  18.6  q     18.6
    clk    20.0  qb    20.0
    latm   20.45
    latp   21.2
}

# Logic column: a PMOS (w/1 um) over an NMOS (0.84/0.15 um) on one m1
# gate line at x
proc column {pname nname x w pflip nflip} {
    global dev nrow prow
    mos $pname pfet_01v8_lvt [expr {$x - 0.97}] $prow $w 1.0 1 $pflip
    mos $nname nfet_01v8 [expr {$x - 0.365}] $nrow 0.84 0.15 1 $nflip
    pad $nname bottom
    set dev($pname,line) $x
    rect metal1 [expr {$x - 0.145}] [expr {$dev($nname,top) - 0.115}] \
                [expr {$x + 0.145}] [expr {$dev($pname,bottom) + 0.115}]
}

proc input {name net} {
    global dev level
    landing $net $dev($name,line) $level($net)
}

# Source strip to the vss rail in m1, beside the device
proc ground {x direction} {
    global nrow vss_y
    set y [expr {$nrow + 0.86}]
    set xd [expr {$x + 0.5 * $direction}]
    rect metal1 [expr {min($x, $xd) - 0.115}] [expr {$y - 0.2}] \
                [expr {max($x, $xd) + 0.115}] [expr {$y + 0.2}]
    rect metal1 [expr {$xd - 0.115}] $vss_y [expr {$xd + 0.115}] [expr {$y + 0.2}]
}

proc bridge {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.2}] [expr {$x2 + 0.115}] [expr {$y + 0.2}]
}

# Tap stripe on a centre line, li and m1 along its whole length
proc stripe {kind x1 x2 y} {
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    rect $diff [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
    foreach layer {li metal1} {
        rect $layer [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
    }
    foreach layer [list $cont mcon] {
        rect $layer [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    }
}

# Short-channel gate pads left unused are too small for m1 on their own,
# so each is widened along the row.
proc pad {name side} {
    global dev
    set y $dev($name,$side)
    foreach x $dev($name,gates) {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
    }
}

proc strip {name side} {
    global dev
    lindex $dev($name,$side) 0
}

# ============================================================================
# Layout, mirror image about x = 0 (drain_p and latm on the left)
# ============================================================================

drc off
load tia_comparator

# ----------------------------------------------------------------------------
# Input quad: M1 M2 over M2 M1, each unit 8/1 um in two fingers
# ----------------------------------------------------------------------------

# Drains sit in the middle of each unit. The two diagonals cross once, on
# two m2 levels between two tail tracks, and every other route of drain_p
# mirrors its drain_m twin.
foreach {name x y input} {
    m1a -3.17 5.5 outp   m2a 0.3 5.5 outm
    m2b -3.17 0   outm   m1b 0.3 0   outp
} {
    mos $name nfet_01v8 $x $y 4 1.0 2 1
    gate $name [expr {$y > 0 ? "top" : "bottom"}] $input
}
foreach name {m1a m2a} {
    sd $name source tail 6.9
    sd $name source tail 9.3
}
foreach name {m2b m1b} {
    sd $name source tail 2.6
}
sd m2b drain drain_m 3.4
sd m1b drain drain_p 3.4
sd m1a drain drain_p 7.7
sd m2a drain drain_m 8.5

trunk drain_p  1.8 {3.4 7.7}
trunk drain_m -1.8 {3.4 8.5}
trunk drain_p -0.9 {7.7 17.2 22.9}
trunk drain_m  0.9 {8.5 17.2 22.9}

# Each riser is carried across the other crossing level, so that the m3 of
# drain_p and drain_m are exact mirror images.
rect metal3 1.5 8.0 2.1 8.8
rect metal3 0.6 7.4 1.2 8.2

# The inputs cross below the quad, so that their risers over the devices
# mirror each other, and enter at the bottom edge.
trunk outp  2.7 {-1.8 0.115}
trunk outp -3.6 {-1.8 10.265}
trunk outm -2.7 {-2.6 0.115}
trunk outm  3.6 {-2.6 10.265}
foreach x {-2.7 2.7} {
    rect metal3 [expr {$x - 0.3}] -3.2 [expr {$x + 0.3}] -1.5
}

# ----------------------------------------------------------------------------
# Tail switch, two 2/0.15 um halves with their tail strips inward
# ----------------------------------------------------------------------------

# The generator alternates the gate contacts of 0.15 um fingers between top
# and bottom, so M0 is drawn as two single-finger halves instead.
mos m0a nfet_01v8 -1.03 11.0 2 0.15 1 1
mos m0b nfet_01v8  0.3  11.0 2 0.15 1 0
foreach name {m0a m0b} direction {-1 1} {
    sd $name drain tail 12.0
    gate $name top clk_gated
    pad $name bottom

    # The gate strap is only 0.15 um wide, so its via gets its own m1.
    set x [lindex $dev($name,gates) 0]
    rect metal1 [expr {$x - 0.2}] 13.6 [expr {$x + 0.2}] 13.93

    set x [strip $name source]
    set xd [expr {$x + 0.5 * $direction}]
    bridge $x $xd 12.4
    rect metal1 [expr {$xd - 0.115}] 12.2 [expr {$xd + 0.115}] $vss_y
}
trunk tail 0 {2.6 6.9 9.3 12.0}

# ----------------------------------------------------------------------------
# Latch: M3 M4 below, M7 M5 M9 | M10 M6 M8 in the n-well
# ----------------------------------------------------------------------------

mos m3 nfet_01v8 -3.12 $nrow 4 0.5 1 0
mos m4 nfet_01v8  2.04 $nrow 4 0.5 1 1
sd m3 source drain_p 17.2
sd m4 source drain_m 17.2
sd m3 drain latm 17.9
sd m4 drain latp 17.9

mos m7  pfet_01v8_lvt -4.6   $prow 1 0.35 1 1
mos m5  pfet_01v8_lvt -3.3   $prow 4 0.5  1 0
mos m9  pfet_01v8_lvt -1.865 $prow 1 0.35 1 1
mos m10 pfet_01v8_lvt  0.575 $prow 1 0.35 1 0
mos m6  pfet_01v8_lvt  1.86  $prow 4 0.5  1 1
mos m8  pfet_01v8_lvt  3.31  $prow 1 0.35 1 0
foreach {name net} {m7 latm  m5 latm  m9 drain_p  m10 drain_m  m6 latp  m8 latp} {
    sd $name source vdd 22.35
    sd $name drain $net 22.9
}
foreach name {m7 m9 m10 m8} {
    gate $name top clk_gated
    pad $name bottom
}
trunk clk_gated 0 {13.765 23.47}
trunk latm -2.975 {17.9 20.45 22.9}
trunk latp  2.975 {17.9 21.2 22.9}

# Cross-coupled gates: one m1 line from each NMOS to the PMOS above it
foreach {nmos pmos} {m3 m5  m4 m6} {
    set x [lindex $dev($nmos,gates) 0]
    rect metal1 [expr {$x - 0.165}] [expr {$dev($nmos,top) - 0.115}] \
                [expr {$x + 0.165}] [expr {$dev($pmos,bottom) + 0.115}]
}
landing latm 2.58 $level(latm)
landing latp -2.58 $level(latp)

# vss shield under the latm crossing, as vdd lies over the latp one, so
# that both latch nodes see the same static neighbours
rect metal2 -6.2 19.1 6.2 19.5
foreach x {-3.9 3.9} {
    via via1 $x 19.3
    via metal1 $x 19.3 0.26 0.4
    rect metal1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] 19.5
}

# ----------------------------------------------------------------------------
# Set inverter and clock gate, on the left
# ----------------------------------------------------------------------------

# The inverters on latm and latp see the same neighbours on both sides: a
# supply strip and a gate line that is quiet at the clock edge (cmp_en
# here, reset there), 3 um away.
column mi1 mi2 -5.6  1 1 1
column mg2 mg3 -8.6  1 0 1
column mg1 mg4 -10.6 1 1 1
column mg5 mg6 -12.6 2 0 0

foreach name {mi1 mg2 mg1 mg5} {
    sd $name source vdd 22.35
}
bridge [strip mg1 drain] [strip mg2 drain] 22.6
sd mi1 drain set 22.9
sd mg2 drain clk_n 22.9
sd mg5 drain clk_gated 23.47

bridge [strip mg4 drain] [strip mg3 source] [expr {$nrow + 0.86}]
ground [strip mi2 source] -1
ground [strip mg4 source] -1
ground [strip mg6 source] 1
sd mi2 drain set 15.96
sd mg3 drain clk_n 15.96
sd mg6 drain clk_gated 15.96

trunk set       [strip mi1 drain] {15.96 17.2 22.9 28.5}
trunk clk_n     [strip mg2 drain] {15.96 18.6 22.9}
trunk clk_gated [strip mg5 drain] {15.96 23.47}

# reset crosses the gate line of MI3 on its way to MA1, so set gets the same
# crossing over MI1.
point set $level(reset) -7.7

# clk_gated runs over the top gate pad of MI1 (latm), so it is carried on
# over MI3 (latp) too.
point clk_gated 23.47 6.1

input mi1 latm
input mg2 cmp_en
input mg1 clk
input mg5 clk_n
point clk    $level(clk)    -14.3
point cmp_en $level(cmp_en) -14.3

# ----------------------------------------------------------------------------
# Reset inverter, SR latch and output inverter, on the right
# ----------------------------------------------------------------------------

column mi3 mi4 5.6  1 0 0
column ma1 ma3 8.6  1 1 1
column ma2 ma4 10.6 1 1 0
column mb1 mb3 12.6 1 1 1
column mb2 mb4 14.6 1 1 0
column mo1 mo2 16.6 1 1 1

foreach name {mi3 ma1 mb1 mo1} {
    sd $name source vdd 22.35
}
bridge [strip ma1 drain] [strip ma2 source] 22.6
bridge [strip mb1 drain] [strip mb2 source] 22.6
sd mi3 drain reset 22.9
sd ma2 drain q 22.9
sd mb2 drain qb 22.9
sd mo1 drain cmp 22.9

bridge [strip ma3 drain] [strip ma4 drain] [expr {$nrow + 0.86}]
bridge [strip mb3 drain] [strip mb4 drain] [expr {$nrow + 0.86}]
ground [strip mi4 source] 1
ground [strip ma3 source] -1
ground [strip ma4 source] 1
ground [strip mb3 source] -1
ground [strip mb4 source] 1
ground [strip mo2 source] -1
sd mi4 drain reset 15.96
sd ma4 drain q 15.96
sd mb4 drain qb 15.96
sd mo2 drain cmp 15.96

trunk reset [strip mi3 drain] {15.96 17.2 22.9}
trunk q     [strip ma2 drain] {15.96 18.6 22.9}
trunk qb    [strip mb2 drain] {15.96 20.0 22.9}
trunk cmp   [strip mo1 drain] {15.96 22.9}

# set crosses over the n-well, clear of the latch nodes
trunk set [strip mb1 drain] {19.3 28.5}

input mi3 latp
input ma1 reset
input ma2 qb
input mb1 set
input mb2 q
input mo1 qb

# ----------------------------------------------------------------------------
# Wells, taps and supplies
# ----------------------------------------------------------------------------

rect nwell -15.1 21.45 19.1 28.0
stripe ntap -14.6 18.6 $vdd_y
stripe ptap -14.6 18.6 $vss_y
stripe ptap -4.6 4.6 -1.0

foreach x {-14.3 18.3} {
    via via1 $x $vdd_y
    trunk vdd $x [list 22.35 $vdd_y]
}
foreach x {-4.6 4.6} {
    foreach y [list -1.0 $vss_y] {
        via via1 $x $y
    }
    trunk vss $x [list -1.0 $vss_y]
}

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------

draw_tracks

foreach {net layer x y} {
    vdd        metal1  0.0     27.3
    vss        metal1  0.0     14.6
    outp       metal3  2.7    -3.0
    outm       metal3 -2.7    -3.0
    clk        metal2 -14.0    20.0
    cmp_en     metal2 -14.0    17.2
    cmp        metal3  17.245  19.0
    clk_gated  metal2 -6.0     23.47
} {
    pin $net $layer $x $y
}

file mkdir build/layout
gds write build/layout/tia_comparator.gds
quit -noprompt
