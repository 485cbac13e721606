# ============================================================================
# helpers.tcl             drawing helpers shared by the layout scripts
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {w 0.26} {h 0.26}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] \
                [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc pin {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------

# Offsets are those of the guard-less generators. Finger pitch is l + 0.29 um.
# flip swaps drain and source strips, so that odd finger counts mirror.
proc mos {name type x y w l nf {flip 0}} {
    global dev
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0
    set pitch [expr {$l + 0.29}]
    if {[string match pfet* $type]} {
        lassign {0.325 0.47 0.5 0.18 0.82} strip poly body bottom top
    } else {
        lassign {0.145 0.29 0.44 0.165 0.715} strip poly body bottom top
    }
    set dev($name,drain) {}
    set dev($name,source) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set side [expr {($k + $flip) % 2 ? "source" : "drain"}]
        lappend dev($name,$side) [expr {$x + $strip + $k * $pitch}]
    }
    set dev($name,gates) {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend dev($name,gates) [expr {$x + $poly + $k * $pitch + $l / 2.0}]
    }
    set dev($name,gx1) [expr {$x + $poly}]
    set dev($name,gx2) [expr {$x + $poly + ($nf - 1) * $pitch + $l}]
    set dev($name,bottom) [expr {$y + $bottom}]
    set dev($name,top) [expr {$y + $w + $top}]
    set dev($name,body) [expr {$y + $body}]
}

proc res {name type x y l} {
    global dev
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name l $l guard 0
    set dev($name,x) [expr {$x + ($type eq "res_high_po_0p69" ? 0.345 : 0.705)}]
    set dev($name,bottom) [expr {$y + 1.08}]
    set dev($name,top) [expr {$y + $l + 3.08}]
}

# The res helper stands a body upright and knows only the wider bodies'
# offsets. These 0.35 um bodies lie along x, with heads at end1 and end2.
proc hres {name x y l} {
    global dev
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    select cell $name
    clockwise 90
    select clear
    set dev($name,y) [expr {$y + 0.175}]
    set dev($name,end1) [expr {$x + 1.08}]
    set dev($name,end2) [expr {$x + $l + 3.08}]
}

proc head {name end net} {
    global dev
    set x $dev($name,$end)
    set y $dev($name,y)
    via via1 $x $y 0.8 0.26
    point $net $y $x
}

# The generator puts the bottom-plate contact strip on the right. Flipped
# caps carry it on the left, which keeps the two sides mirror images.
proc mim {name x y size {flip 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# ----------------------------------------------------------------------------
# Routing: m1 straps, m2 tracks, m3 trunks
# ----------------------------------------------------------------------------

# Tracks are collected as points and drawn last, each spanning its points.
# Drawing clears them, so each part of a block can draw its own.
proc point {net y x} {
    global track
    lappend track([list $net [format %.3f $y]]) $x
}

# One source or drain strip to its track
proc landing {net x y} {
    via via1 $x $y
    via metal1 $x $y 0.26 0.4
    point $net $y $x
}

proc sd {name side net y} {
    global dev
    foreach x $dev($name,$side) {
        landing $net $x $y
    }
}

proc gate {name side net} {
    global dev
    set y $dev($name,$side)
    set y1 [expr {$side eq "top" ? $y - 0.115 : $y - 0.215}]
    rect metal1 $dev($name,gx1) $y1 $dev($name,gx2) [expr {$y1 + 0.33}]
    foreach x $dev($name,gates) {
        via via1 $x [expr {$y1 + 0.165}]
        point $net [expr {$y1 + 0.165}] $x
    }
}

# Diode: bottom gate pads joined to the drain strips
proc diode {name} {
    global dev
    set y1 [expr {$dev($name,bottom) - 0.215}]
    set drains [lsort -real $dev($name,drain)]
    set x1 [expr {min($dev($name,gx1), [lindex $drains 0] - 0.115)}]
    set x2 [expr {max($dev($name,gx2), [lindex $drains end] + 0.115)}]
    rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.33}]
    foreach x $drains {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [expr {$dev($name,body) + 0.3}]
    }
}

# Mirror bank: each output drain to its net, every source on vss, every gate
# on the bias line from below, and the reference as a diode
proc mirror_bank {outputs reference bias ydrain ysource} {
    foreach {name net} $outputs {
        sd $name drain $net $ydrain
    }
    foreach name [list {*}[dict keys $outputs] $reference] {
        sd $name source vss $ysource
        gate $name bottom $bias
    }
    diode $reference
}

proc trunk {net x ys {w 0.6}} {
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - $w / 2}] [expr {[lindex $ys 0] - 0.3}] \
                [expr {$x + $w / 2}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys {
        via via2 $x $y 0.4 0.4
        point $net $y $x
    }
}

proc draw_tracks {} {
    global track
    foreach key [array names track] {
        lassign $key net y
        set xs [lsort -real $track($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] \
                    [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    }
    array unset track
}

# Tap ring on a centre line, with li all round and m1 on every edge that
# is not listed in bare (bottom, top, left, right), so that m1 lines can
# cross a bare edge over its li
proc tapring {kind x1 y1 x2 y2 {bare {}}} {
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    set ends [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2]
    foreach edge {bottom top left right} {a b c d} $ends {
        set layers [list $diff 0.25 0.25  li 0.165 0.165  $cont 0.085 -0.3]
        if {$edge ni $bare} {
            lappend layers metal1 0.165 0.165  mcon 0.085 -0.3
        }
        foreach {layer half end} $layers {
            if {$b == $d} {
                rect $layer [expr {$a - $end}] [expr {$b - $half}] \
                            [expr {$c + $end}] [expr {$d + $half}]
            } else {
                rect $layer [expr {$a - $half}] [expr {$b - $end}] \
                            [expr {$c + $half}] [expr {$d + $end}]
            }
        }
    }
}
