# ============================================================================
# tia_core.tcl            Magic layout of the TIA core
# ============================================================================

source layout/helpers.tcl

# ============================================================================
# Layout, mirror image about x = 0 with the p side on the left
# ============================================================================

drc off
load tia_core

# ----------------------------------------------------------------------------
# Bottom band: Rf segments D P M P M P M P M D
# ----------------------------------------------------------------------------

for {set k 0} {$k < 10} {incr k} {
    res rf$k res_high_po_1p41 [expr {-12.9 + 2.71 * $k}] 0 20.62
}
set rfbottom $dev(rf0,bottom)
set rftop $dev(rf0,top)

# Series links
# Two m2 levels of 0.9 um fit inside the heads. With six via1 cuts at each
# end, a link adds about 2 ohms, under 7 ohms for each Rf.
proc rflink {a b y} {
    global dev
    foreach k [list $a $b] {via via1 $dev(rf$k,x) $y 1.2 0.6}
    rect metal2 [expr {$dev(rf$a,x) - 0.6}] [expr {$y - 0.45}] \
                [expr {$dev(rf$b,x) + 0.6}] [expr {$y + 0.45}]
}
rflink 1 3 [expr {$rfbottom - 0.53}]
rflink 6 8 [expr {$rfbottom - 0.53}]
rflink 2 4 [expr {$rfbottom + 0.52}]
rflink 5 7 [expr {$rfbottom + 0.52}]
rflink 3 5 [expr {$rftop - 0.55}]
rflink 4 6 [expr {$rftop + 0.5}]

# Dummies, shorted to vss
foreach k {0 9} {
    set x $dev(rf$k,x)
    rect metal1 [expr {$x - 0.3}] -1.3 [expr {$x + 0.3}] [expr {$rftop + 1.0}]
    via via1 $x -1.0
    point vss -1.0 $x
}
trunk vss 0 {-1.0 32.2}

# Chain ends: p from outm at 1 to inp at 7, m from inm at 2 to outp at 8.
# The ports are labelled on these heads, so that the long routes to the
# gates and plates carry no feedback current.
foreach {k net y} {1 outm 25.6  8 outp 26.6  7 inp 27.6  2 inm 27.6} {
    set x $dev(rf$k,x)
    via via1 $x $rftop 1.2 1.2
    rect metal2 [expr {$x - 0.65}] [expr {$rftop - 0.65}] [expr {$x + 0.65}] [expr {$rftop + 0.65}]
    via via2 $x $rftop 1.0 1.0
    rect metal3 [expr {$x - 0.65}] [expr {$rftop - 0.65}] [expr {$x + 0.65}] [expr {$rftop + 0.65}]
    trunk $net $x [list $rftop $y]
    pin $net metal3 $x $rftop
}

# ----------------------------------------------------------------------------
# Lower band: CMFB sinks and bias diode
# ----------------------------------------------------------------------------

mos cm5 nfet_01v8 -10.755 31 6 1.0 3
mos cm6 nfet_01v8  -6.095 31 6 1.0 3
mos cm9 nfet_01v8  -1.435 31 5.65 1.0 2
mos cm8 nfet_01v8   1.935 31 6 1.0 3 1
mos cm7 nfet_01v8   6.595 31 6 1.0 3 1

mirror_bank {cm5 sa  cm6 sb  cm8 sd  cm7 sc} cm9 ib_cmfb 34.0 32.2

res rc1 res_high_po_0p69 -13.69 26.6 19.5
res rc2 res_high_po_0p69  13.0  26.6 19.5

# ----------------------------------------------------------------------------
# Lower band: DDA quad, M1 M2 | M4 M3
# ----------------------------------------------------------------------------

mos cm1 nfet_01v8_lvt -9.24 40 8 1.5 2
mos cm2 nfet_01v8_lvt -4.37 40 8 1.5 2
mos cm4 nfet_01v8_lvt  0.5  40 8 1.5 2
mos cm3 nfet_01v8_lvt  5.37 40 8 1.5 2

foreach {name source drain input} {cm1 sa cmc outp  cm2 sb dump vcm \
                                   cm4 sd dump vcm  cm3 sc cmc outm} {
    sd $name source $source 41.2
    sd $name drain $drain [expr {$drain eq "cmc" ? 42.8 : 44.4}]
    gate $name top $input
}

# Degeneration resistors
foreach {r low high side} {rc1 sa sb -1  rc2 sc sd 1} {
    set x $dev($r,x)
    via via1 $x 28.3
    via via1 $x 49.5
    point $low 28.3 $x
    point $high 49.5 $x
    trunk $low [expr {8.305 * $side}] {28.3 34.0 41.2}
    trunk $high [expr {4.725 * $side}] {34.0 41.2 49.5}
}

# ----------------------------------------------------------------------------
# Lower band: stage-2 sinks, tail and reference diodes
# ----------------------------------------------------------------------------

mos m9  nfet_01v8 -27.915 52 20 2 6
mos m12 nfet_01v8 -12.885 52 8  2 1
mos m11 nfet_01v8  -9.305 52 20 2 8
mos m13 nfet_01v8  10.305 52 8  2 1 1
mos m10 nfet_01v8  13.885 52 20 2 6

mirror_bank {m9 op_p  m11 tail  m13 pfix  m10 op_m} m12 ib_ota 54.6 53.2

# Substrate taps within the latch-up distance of every n-diffusion
tapring ptap -11.4 30.0 11.4 51.25
tapring ptap -28.6 51.25 28.6 73.6
foreach {x y} {-11.4 32.2  11.4 32.2  -28.6 53.2  28.6 53.2} {
    via via1 $x $y
    point vss $y $x
}
foreach x {-28.6 28.6} {
    trunk vss $x {32.2 53.2 74.9}
}

# ----------------------------------------------------------------------------
# Centre: input pair in rows A B A B and B A B A, a dummy at each end
# ----------------------------------------------------------------------------

# A is M1 (inp, n1m) and B is M2 (inm, n1p), each unit 42/0.7 um.
# inp takes the top gate track of each row and inm the bottom one, so that
# each input has one track between the rows and one beside the ring.
foreach {row y order} {c1 76 {a b a b}  c2 93 {b a b a}} {
    foreach x {-7.42 -3.56 0.3 4.16} kind $order flip {0 0 1 1} {
        set name $row[incr count($row)]
        mos $name nfet_01v8_lvt $x $y 14 0.7 3 $flip
        set drain [expr {$kind eq "a" ? "n1m" : "n1p"}]
        set input [expr {$kind eq "a" ? "inp" : "inm"}]
        sd $name source tail [expr {$y + 1.4}]
        sd $name drain $drain [expr {$y + ($kind eq "a" ? 3.0 : 4.6)}]
        gate $name [expr {$kind eq "a" ? "top" : "bottom"}] $input
    }
    foreach x {-9.3 8.02} {
        mos ${row}d[incr count(${row}d)] nfet_01v8_lvt $x $y 14 0.7 1
        rect metal1 [expr {$x + 0.03}] [expr {$y + 0.05}] [expr {$x + 1.25}] [expr {$y + 14.83}]
        rect metal1 [expr {$x < 0 ? -10.3 : 10.3}] [expr {$y + 7.0}] [expr {$x + 0.6}] [expr {$y + 8.0}]
    }
}
tapring ptap -10.3 74.9 10.3 109.0
foreach x {-10.3 10.3} {
    via via1 $x 74.9
    point vss 74.9 $x
}

trunk tail  0.0  {54.6 77.4 94.4}
trunk n1m  -5.5  {79.0 96.0 115.0 130.0 134.58}
trunk n1p   5.5  {80.6 97.6 115.0 130.0 134.58}

# CM control and dump as mirrored pairs of trunks, so that each couples
# equally to n1m and n1p. Only the right dump trunk meets its diode, and the
# left one stops without a via, clear of the pfix pad at 115.0.
foreach side {-1 1} {
    trunk cmc [expr {1.0 * $side}] {42.8 112.63}
}
trunk dump -2.0 {44.4}
rect metal3 -2.3 44.4 -1.7 115.3
trunk dump  2.0 {44.4 115.0}

# The CM diodes are not twins: cm10 (cmc) lies beside the n1m trunk and
# cm11 (dump) beside n1p. A short m3 strip of the other net over each one's
# outer drain evens this out, dump on the left (from the stub) and cmc on the
# right (from the gate track).
rect metal3 -4.9 114.7  -1.7 115.3
rect metal3 -4.9 112.33 -4.3 117.5
rect metal3  4.3 112.33  4.9 117.5
via via2 4.6 112.63 0.4 0.4

# ----------------------------------------------------------------------------
# Upper band: stage-1 loads, stage-2 PMOS and CMFB diodes in one n-well
# ----------------------------------------------------------------------------

# Loads interleave the fixed part (a, M3 and M4) and the CMFB part (b, M5
# and M6), five units of two fingers a side.
set yu 112.5
mos m7 pfet_01v8_lvt -28.64 $yu 17.5 0.7 6
mos m8 pfet_01v8_lvt  22.05 $yu 17.5 0.7 6
foreach x {-21.25 -18.02 -14.79 -11.56 -8.33} kind {b a b a b} {
    foreach side {p m} drain {n1m n1p} {
        set name load$side[incr count(load$side)]
        set xx [expr {$side eq "p" ? $x : -$x - 2.63}]
        if {$kind eq "a"} {
            mos $name pfet_01v8_lvt $xx $yu 6.05 0.7 2
            gate $name top pfix
        } else {
            mos $name pfet_01v8_lvt $xx $yu 7 0.7 2
            gate $name bottom cmc
        }
        sd $name drain $drain 115.0
        sd $name source vdd 113.6
    }
}
mos cm10 pfet_01v8_lvt -5.04 $yu 7 0.7 3
mos m14  pfet_01v8_lvt -0.82 $yu 7 0.7 1
mos cm11 pfet_01v8_lvt  1.42 $yu 7 0.7 3 1
foreach name {m7 m8 cm10 m14 cm11} {
    sd $name source vdd 113.6
}
gate cm10 bottom cmc
foreach name {cm10 m14 cm11} {
    diode $name
}
sd cm11 drain dump 115.0
sd m14 drain pfix 115.0
set ypfix [expr {$dev(loadp2,top) + 0.05}]
trunk pfix -0.495 [list 115.0 $ypfix]
trunk pfix 12.74 [list 54.6 $ypfix]

# Power-down switches, n1m and n1p to vdd while en is low. Each source
# reaches the tap ring in m2, because a vdd track at 130.0 would cross the
# drain tracks.
foreach {name x flip node} {men1 -7.5 1 n1m  men2 6.06 0 n1p} {
    mos $name pfet_01v8 $x 129.0 1 0.5 1 $flip
    gate $name bottom en
    sd $name drain $node 130.0
    set xs $dev($name,source)
    via metal1 $xs 130.0 0.26 0.4
    via via1 $xs 130.0
    via via1 $xs 131.8
    rect metal2 [expr {$xs - 0.2}] 129.7 [expr {$xs + 0.2}] 132.1
}

# Stage 2
foreach {name input output x} {m7 n1m op_p -24.7  m8 n1p op_m 24.7} {
    gate $name bottom $input
    trunk $input $x {112.63 115.0}
    sd $name drain $output 116.4
}
foreach {net x} {op_p -25.89  op_m 25.89} {
    trunk $net $x {54.6 116.4}
    rect metal3 [expr {$x - 0.3}] 116.4 [expr {$x + 0.3}] 144.5
}

rect nwell -30.1 111.0 30.1 132.5
tapring ntap -29.4 111.7 29.4 131.8
foreach x {-29.4 29.4} {
    via via1 $x 113.6
    point vdd 113.6 $x
}

# ----------------------------------------------------------------------------
# Top band: Miller capacitors with nulling resistors, then Cf
# ----------------------------------------------------------------------------

# The generator stops at 30 um, so each Cc is two 21.92 um units in
# parallel, stacked, with plates strapped in m3 (bottom) and m4 (top).
foreach {name x flip sign} {ccp -29.0 0 -1  ccm 5.22 1 1} {
    mim ${name}a $x 144 21.92 $flip
    mim ${name}b $x 168 21.92 $flip
    rect metal3 [expr {20.0 * $sign}] 166.0 [expr {18.0 * $sign}] 168.5
    rect metal4 [expr {15.0 * $sign}] 165.5 [expr {13.0 * $sign}] 168.8
}
mim cfm -30.5 193 24.4
mim cfp  4.24 193 24.4 1

# Nulling resistors, n1m or n1p below and the Cc top plate above
foreach {name x node} {r1 -9.0 n1m  r2 7.59 n1p} {
    res $name res_high_po_1p41 $x 133.5 5
    set xr $dev($name,x)
    set yb $dev($name,bottom)
    via via1 $xr $yb
    point $node $yb $xr
    set yt $dev($name,top)
    via via1 $xr $yt
    via via2 $xr $yt 0.4 0.4
    via via3 $xr $yt 0.4 0.4
    foreach layer {metal2 metal3} {
        rect $layer [expr {$xr - 0.4}] [expr {$yt - 0.4}] [expr {$xr + 0.4}] [expr {$yt + 0.4}]
    }
    rect metal4 [expr {$xr - 0.4}] [expr {$yt - 0.4}] [expr {$xr + 0.4}] 145.5
}

# Virtual grounds and outputs on the outer margins, clear of the supplies.
# Each Cf top plate is reached in m4 from below the plate.
foreach {input output side gates} {inm outp -1 {76.115 93.115}  inp outm 1 {90.765 107.765}} {
    set xin [expr {30.6 * $side}]
    set xout [expr {32.2 * $side}]
    set xcap [expr {20.0 * $side}]
    trunk $input $xin [concat 27.6 $gates]
    rect metal3 [expr {$xin - 0.3}] 76 [expr {$xin + 0.3}] 191.3
    via via3 $xin 191.0 0.4 0.4
    rect metal4 $xin 190.8 $xcap 191.2
    rect metal4 [expr {$xcap - 0.2}] 190.8 [expr {$xcap + 0.2}] 194.0
    trunk $output $xout [list [expr {$side < 0 ? 26.6 : 25.6}] 48.765]
    rect metal3 [expr {$xout - 0.3}] 48 [expr {$xout + 0.3}] 205.3
    rect metal3 $xout 204.7 [expr {30.0 * $side}] 205.3
}

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------

draw_tracks

foreach {net layer x y} {
    vdd      metal2  -27.0   113.6
    vss      metal2  -20.0   32.2
    op_p     metal3  -25.89  90.0
    op_m     metal3   25.89  90.0
    vcm      metal2   0.0    48.765
    ib_ota   metal2   0.0    52.115
    ib_cmfb  metal2  -3.0    31.115
    en       metal2   0.0    129.13
} {
    pin $net $layer $x $y
}

file mkdir build/layout
gds write build/layout/tia_core.gds
quit -noprompt
