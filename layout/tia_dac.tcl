# ============================================================================
# tia_dac.tcl             Magic layout of the sign-magnitude current DAC
# ============================================================================

source layout/helpers.tcl

# ----------------------------------------------------------------------------
# Unit array: two rows of strips about a shared vss line
# ----------------------------------------------------------------------------

# Bit of each magnitude column, row 0 (bottom) then row 1 (top). Columns
# 0 to 14 and 17 to 31 follow the ruler sequence of positions 1 to 15 and
# 17 to 31, so every bit is mirrored about the centre in both rows. Bit 1
# takes the two centre cells that face each other through the centre, bit 0
# the third, and a dummy on nsink_f the fourth. Ten replica units (R) flank
# each side, with a shorted dummy strip (S) at each end of a row.
#
#   row 1   S RRRRRRRRRR 545354525453545D 1545354525453545 RRRRRRRRRR S
#   row 0   S RRRRRRRRRR 5453545254535451 0545354525453545 RRRRRRRRRR S
proc unit_bit {row col} {
    if {$col == 15} {return [expr {$row ? "D" : 1}]}
    if {$col == 16} {return [expr {$row ? 1 : 0}]}
    set position [expr {$col < 15 ? $col + 1 : $col}]
    set bit 5
    while {$position % 2 == 0} {
        set position [expr {$position / 2}]
        incr bit -1
    }
    return $bit
}

# Strip in local y, from the source end (0) to the drain end (46.31)
set strip(top)   46.31
set strip(cuts)  {0.185 15.505 30.815 46.125}
set strip(gates) {{0.35 15.35} {15.66 30.66} {30.97 45.97}}

# Local y to global y for the row being drawn
proc ly {l} {
    global row_mid row_dir
    return [expr {$row_mid + $row_dir * (1.0 + $l)}]
}

proc lrect {layer x1 l1 x2 l2} {
    rect $layer $x1 [ly $l1] $x2 [ly $l2]
}

# Diffusion contact with its li pad; ends also get mcon and an m1 pad
proc strip_cut {x l end} {
    set y [ly $l]
    rect ndiffc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    if {$end} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
    }
}

# One strip: diffusion and its four contacts. A dummy's li spine ties
# every node to the source end, which lands on the vss line.
proc strip {x dummy} {
    global strip
    lrect ndiff [expr {$x - 0.225}] 0 [expr {$x + 0.225}] $strip(top)
    foreach l $strip(cuts) end {1 0 0 1} {
        strip_cut $x $l [expr {$end || ($dummy && $l < 1)}]
    }
    if {$dummy} {
        lrect li [expr {$x - 0.085}] 0.01 [expr {$x + 0.085}] 46.3
    }
}

# Three gate bars from x1 to x2, with a poly contact at each x in contacts
proc bars {x1 x2 contacts} {
    global strip
    foreach gate $strip(gates) {
        lassign $gate l1 l2
        lrect poly $x1 $l1 $x2 $l2
        set y [ly [expr {($l1 + $l2) / 2}]]
        foreach x $contacts {
            rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
        }
    }
}

# Gate contacts up to an m2 strap at x
proc strap_pads {x} {
    global strip
    set ys {}
    foreach gate $strip(gates) {
        lassign $gate l1 l2
        set y [ly [expr {($l1 + $l2) / 2}]]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
        via via1 $x $y
        lappend ys $y
    }
    return $ys
}

# Dummy gates joined to its li spine at xd
proc dummy_gates {xc xd} {
    global strip
    foreach gate $strip(gates) {
        lassign $gate l1 l2
        set y [ly [expr {($l1 + $l2) / 2}]]
        rect li [expr {min($xc, $xd) - 0.085}] [expr {$y - 0.085}] \
                [expr {max($xc, $xd) + 0.085}] [expr {$y + 0.085}]
    }
}

proc dac_array {x0 y0} {
    global strip port row_mid row_dir array_box

    set pitch  1.2
    set gap    3.0
    set xfirst [expr {$x0 + 1.8}]
    set row_mid_y [expr {$y0 + 55.0}]

    # Groups from left to right, each with its strip centres. A tap column
    # stands in every gap, because a node between two 15 um gates is more
    # than 15 um from any tap at the strip ends (LU.2).
    set groups {}
    set x $xfirst
    foreach {kind count} {D 1 R 10 M 16 M 16 R 10 D 1} {
        set xs {}
        for {set k 0} {$k < $count} {incr k} {
            lappend xs $x
            set x [expr {$x + $pitch}]
        }
        lappend groups [list $kind $xs]
        set x [expr {$x - $pitch + $gap}]
    }
    set xlast [lindex $groups end 1 0]

    # Gap taps, and the contact column of each group's bars (outer side
    # for replicas and dummies, the side away from the centre for the
    # magnitude halves)
    set taps {}
    foreach a [lrange $groups 0 end-1] b [lrange $groups 1 end] {
        lappend taps [expr {([lindex $a 1 end] + [lindex $b 1 0]) / 2}]
    }
    set contacts {}
    foreach group $groups side {left left left right right right} {
        set xs [lindex $group 1]
        lappend contacts [expr {$side eq "left" ? [lindex $xs 0] - 0.55 : [lindex $xs end] + 0.55}]
    }
    lassign $contacts c_d1 s_r1 s_m1 s_m2 s_r2 c_d2

    # Drain tracks, nearest first
    set nets {sink0 sink1 sink2 sink3 sink4 sink5 ref_c}

    foreach row {0 1} {
        set row_mid $row_mid_y
        set row_dir [expr {$row ? 1 : -1}]

        # strips
        set column 0
        foreach group $groups {
            lassign $group kind xs
            foreach x $xs {
                if {$kind eq "D"} {
                    strip $x 1
                    continue
                }
                if {$kind eq "R"} {
                    set net ref_c
                } else {
                    set bit [unit_bit $row $column]
                    incr column
                    if {$bit eq "D"} {
                        strip $x 1
                        continue
                    }
                    set net sink$bit
                }
                strip $x 0
                set l [expr {$strip(top) - 0.2}]
                set k [lsearch $nets $net]
                set lt [expr {$strip(top) + 1.0 + 0.9 * $k}]
                lrect metal1 [expr {$x - 0.145}] $l [expr {$x + 0.145}] [expr {$lt + 0.2 * $row_dir}]
                landing $net $x [ly $lt]
            }
        }

        # gate bars, low-threshold channels
        foreach group $groups xc $contacts {
            set xs [lindex $group 1]
            set x1 [expr {min($xc - 0.265, [lindex $xs 0] - 0.355)}]
            set x2 [expr {max($xc + 0.265, [lindex $xs end] + 0.355)}]
            bars $x1 $x2 $xc
            foreach gate $strip(gates) {
                lassign $gate l1 l2
                foreach x $xs {
                    lrect nmoslvt [expr {$x - 0.225}] $l1 [expr {$x + 0.225}] $l2
                }
            }
        }
        dummy_gates $c_d1 [lindex $groups 0 1 0]
        dummy_gates $c_d2 $xlast

        # tap columns in the gaps, down to the shared vss line
        foreach x $taps {
            lrect psd [expr {$x - 0.25}] -1.25 [expr {$x + 0.25}] $strip(top)
            foreach layer {li metal1} {
                lrect $layer [expr {$x - 0.165}] -1.0 [expr {$x + 0.165}] [expr {$strip(top) - 0.1}]
            }
            foreach layer {psc mcon} {
                lrect $layer [expr {$x - 0.085}] 0.2 [expr {$x + 0.085}] [expr {$strip(top) - 0.3}]
            }
        }

        foreach x [list $s_r1 $s_m1 $s_m2 $s_r2] {
            set ystrap($x,$row) [strap_pads $x]
        }
    }

    # Gate straps across both rows, each onto its m3 line
    set y_nsinkf [expr {$row_mid_y - 0.7}]
    set y_nsink  [expr {$row_mid_y + 0.7}]
    foreach x [list $s_r1 $s_m1 $s_m2 $s_r2] net {nsink nsink_f nsink_f nsink} {
        set ys [lsort -real [concat $ystrap($x,0) $ystrap($x,1)]]
        rect metal2 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
                    [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
        set y [expr {$net eq "nsink" ? $y_nsink : $y_nsinkf}]
        via via2 $x $y 0.4 0.4
    }

    # Shared vss line with its substrate taps
    set xl [expr {$x0 - 0.165}]
    set xh [expr {$xlast + 1.965}]
    rect metal1 $xl [expr {$row_mid_y - 1.35}] $xh [expr {$row_mid_y + 1.35}]
    rect psd [expr {$xfirst - 0.5}] [expr {$row_mid_y - 0.25}] [expr {$xlast + 0.5}] [expr {$row_mid_y + 0.25}]
    rect li  [expr {$xfirst - 0.5}] [expr {$row_mid_y - 0.165}] [expr {$xlast + 0.5}] [expr {$row_mid_y + 0.165}]
    foreach layer {psc mcon} {
        rect $layer [expr {$xfirst - 0.3}] [expr {$row_mid_y - 0.085}] [expr {$xlast + 0.3}] [expr {$row_mid_y + 0.085}]
    }

    # Ring round rows and tracks
    set yring1 [expr {$row_mid_y - 55.0}]
    set yring2 [expr {$row_mid_y + 55.0}]
    set xring2 [expr {$xlast + 1.8}]
    tapring ptap $x0 $yring1 $xring2 $yring2

    # Trunks beside the ring join each net's two tracks
    set xtrunk [expr {$xring2 + 1.6}]
    foreach net $nets k {0 1 2 3 4 5 6} {
        set ys {}
        foreach row {0 1} {
            set row_mid $row_mid_y
            set row_dir [expr {$row ? 1 : -1}]
            if {$net ne "sink0" || $row == 0} {
                lappend ys [ly [expr {$strip(top) + 1.0 + 0.9 * $k}]]
            }
        }
        set x [expr {$xtrunk + 1.2 * $k}]
        trunk $net $x $ys
        set port(trunk_$net) [list $x [lindex [lsort -real $ys] 0] [lindex [lsort -real $ys] end]]
    }

    # Gate lines over the array
    set xm3 [expr {$x0 - 2.0}]
    rect metal3 $xm3 [expr {$y_nsinkf - 0.25}] [expr {$s_m2 + 0.3}] [expr {$y_nsinkf + 0.25}]
    rect metal3 $xm3 [expr {$y_nsink - 0.25}] [expr {$xtrunk - 0.6}] [expr {$y_nsink + 0.25}]
    set port(array_nsink_f) [list $xm3 $y_nsinkf]
    set port(array_nsink)   [list [expr {$xtrunk - 0.6}] $y_nsink]

    draw_tracks
    set array_box [list $x0 $yring1 [expr {$xtrunk + 1.2 * 6 + 0.3}] $yring2]
}

# ----------------------------------------------------------------------------
# Gate-line filter and bypass: local helpers
# ----------------------------------------------------------------------------

# Upright 0.35 um body with its lower-left corner at (x, y). Each head's
# contacts are centred 1.08 um inside the end of the poly.
proc filter_res {name x y l} {
    global dev
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    set dev($name,x) [expr {$x + 0.175}]
    set dev($name,bottom) [expr {$y + 1.08}]
    set dev($name,top) [expr {$y + $l + 3.08}]
}

# m1 strap across the heads of two neighbouring bodies
proc filter_strap {a b end} {
    global dev
    set xa $dev($a,x)
    set xb $dev($b,x)
    set y $dev($a,$end)
    rect metal1 [expr {min($xa, $xb) - 0.125}] [expr {$y - 0.2}] \
                [expr {max($xa, $xb) + 0.125}] [expr {$y + 0.2}]
}

# Source or drain strip raised in m2 to a line on m3
proc filter_rise {x y1 y2} {
    via metal1 $x $y1 0.26 0.4
    via via1 $x $y1
    rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] $y2
    via via2 $x $y2 0.4 0.4
}

# The 0.35 um gates' unused top pads are under the m1 area rule.
proc filter_pad {name} {
    global dev
    set x [lindex $dev($name,gates) 0]
    set y $dev($name,top)
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

# ============================================================================
# Filter rows with the bypass column on their right
# ============================================================================

proc dac_filter {x0 y0} {
    global dev port

    set width   35.7
    set length  46.875
    set pitch   0.83
    set count   32
    set xbody   [expr {$x0 + 1.75}]
    set ylower  [expr {$y0 + 3.1}]
    set yupper  [expr {$ylower + $length + 4.16 + 1.3}]
    set xright  [expr {$x0 + $width}]

    # ------------------------------------------------------------------------
    # Resistor rows
    # ------------------------------------------------------------------------

    # The chain starts at the right end of the upper row (nsink), runs left
    # along it, turns down at the left end and comes back along the lower row
    # to nsink_f, so both ends face the array.
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$xbody + $pitch * $k}]
        filter_res f_rl$k $x $ylower $length
        filter_res f_ru$k $x $yupper $length
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set next [expr {$k + 1}]
        if {$k % 2} {
            filter_strap f_rl$k f_rl$next top
            filter_strap f_ru$k f_ru$next bottom
        } else {
            filter_strap f_rl$k f_rl$next bottom
            filter_strap f_ru$k f_ru$next top
        }
    }
    set x $dev(f_rl0,x)
    rect metal1 [expr {$x - 0.125}] $dev(f_rl0,top) [expr {$x + 0.125}] $dev(f_ru0,bottom)

    # Chain ends out to the right edge
    set last  [expr {$count - 1}]
    set xend  $dev(f_ru$last,x)
    set ysink $dev(f_ru$last,bottom)
    set yfilt $dev(f_rl$last,top)
    foreach y [list $ysink $yfilt] {
        via via1 $xend $y 0.26 0.8
        via via2 $xend $y 0.4 0.4
        rect metal3 [expr {$xend - 0.3}] [expr {$y - 0.3}] $xright [expr {$y + 0.3}]
    }
    set port(nsink)   [list $xright $ysink]
    set port(nsink_f) [list $xright $yfilt]

    # ------------------------------------------------------------------------
    # Bypass gate and done inverter
    # ------------------------------------------------------------------------

    # PMOS in an n-well island beside the resistors, NMOS beside the
    # substrate ring. Gates are taken from below, away from the nsink lines.
    set xntap1  [expr {$x0 + 29.75}]
    set xntap2  [expr {$x0 + 32.8}]
    set xptap   [expr {$x0 + 35.3}]
    set xp      [expr {$x0 + 30.4}]
    set xn      [expr {$x0 + 33.7}]
    set ya      [expr {$y0 + 49.4}]
    set yb      [expr {$y0 + 47.2}]

    # The inverter's NMOS sits 15 nm higher, which puts both inverter gates
    # on one done track.
    set ybn [expr {$yb + 0.015}]

    mos f_mbyp  pfet_01v8_lvt  $xp  $ya   1     0.35  1
    mos f_mbyn  nfet_01v8_lvt  $xn  $ya   1     0.35  1
    mos f_mdip  pfet_01v8_lvt  $xp  $yb   0.84  1.0   1
    mos f_mdin  nfet_01v8      $xn  $ybn  0.42  0.15  1

    gate f_mbyp bottom done
    gate f_mbyn bottom done_n
    gate f_mdip bottom done
    gate f_mdin bottom done
    filter_pad f_mbyp
    filter_pad f_mbyn

    # The 0.15 um gate bar is narrower than its via and the top pad is under
    # the m1 area rule, so both pads of the inverter's NMOS are widened.
    set xg [lindex $dev(f_mdin,gates) 0]
    rect metal1 [expr {$xg - 0.145}] [expr {$ybn - 0.05}] [expr {$xg + 0.145}] [expr {$ybn + 0.28}]
    rect metal1 [expr {$xg - 0.2}] [expr {$ybn + 1.02}] [expr {$xg + 0.2}] [expr {$ybn + 1.25}]

    # Bypass sources and drains up to the nsink lines
    set ypmid [expr {$ya + 1.0}]
    set ynmid [expr {$ya + 0.94}]
    filter_rise [lindex $dev(f_mbyp,drain) 0]  $ypmid $yfilt
    filter_rise [lindex $dev(f_mbyp,source) 0] $ypmid $ysink
    filter_rise [lindex $dev(f_mbyn,drain) 0]  $ynmid $ysink
    filter_rise [lindex $dev(f_mbyn,source) 0] $ynmid $yfilt

    # Inverter output joined above its drains, then up to the bypass NMOS gate
    set ydone_n [expr {$yb + 1.4}]
    set ypmid   [expr {$yb + 0.92}]
    set ynmid   [expr {$ybn + 0.65}]

    set x [lindex $dev(f_mdip,drain) 0]
    via metal1 $x $ypmid 0.26 0.4
    via via1 $x $ypmid
    rect metal2 [expr {$x - 0.2}] [expr {$ypmid - 0.2}] [expr {$x + 0.2}] $ydone_n
    point done_n $ydone_n $x

    set x [lindex $dev(f_mdin,drain) 0]
    set xg [lindex $dev(f_mbyn,gates) 0]
    via metal1 $x $ynmid 0.26 0.4
    via via1 $x $ynmid
    rect metal2 [expr {$x - 0.13}] [expr {$ynmid - 0.18}] [expr {$xg + 0.15}] [expr {$ya + 0.245}]
    point done_n $ydone_n $x
    point done_n $ydone_n $xg

    # Inverter sources to the tap rings
    set x [lindex $dev(f_mdip,source) 0]
    rect metal1 [expr {$x - 0.115}] [expr {$ypmid - 0.15}] $xntap2 [expr {$ypmid + 0.15}]
    set x [lindex $dev(f_mdin,source) 0]
    rect metal1 [expr {$x - 0.115}] [expr {$ynmid - 0.15}] $xptap [expr {$ynmid + 0.15}]

    # ------------------------------------------------------------------------
    # Wells and tap rings
    # ------------------------------------------------------------------------

    set yvdd [expr {$y0 + 46.6}]
    set ytop [expr {$yupper + $length + 4.16 + 1.25}]

    rect nwell [expr {$xntap1 - 0.45}] [expr {$yvdd - 0.45}] \
               [expr {$xntap2 + 0.45}] [expr {$y0 + 52.35}]
    tapring ntap $xntap1 $yvdd $xntap2 [expr {$y0 + 51.9}]
    tapring ptap [expr {$x0 + 0.5}] [expr {$y0 + 1.8}] $xptap $ytop

    # ------------------------------------------------------------------------
    # done, rails and ports
    # ------------------------------------------------------------------------

    # done enters at the left edge, runs below the substrate ring and rises
    # in the column to the gates, well clear of the nsink lines.
    set ydone   [expr {$y0 + 0.6}]
    set xdone   [lindex $dev(f_mbyp,gates) 0]
    set yinv    [expr {$dev(f_mdip,bottom) - 0.05}]
    set ybypass [expr {$dev(f_mbyp,bottom) - 0.05}]
    trunk done $xdone [list $ydone $yinv $ybypass]
    point done $ydone [expr {$x0 + 0.3}]

    foreach x [list $xntap1 $xntap2] {
        via via1 $x $yvdd
        point vdd $yvdd $x
    }
    point vdd $yvdd [expr {$xright - 0.3}]

    foreach x [list 0.5 7.5 14.5 21.5 28.5 35.3] {
        via via1 [expr {$x0 + $x}] $ytop
        point vss $ytop [expr {$x0 + $x}]
    }
    point vss $ytop [expr {$xright - 0.3}]

    draw_tracks

    set port(vdd_f) [list [expr {$xright - 0.3}] $yvdd]
    set port(vss_f) [list [expr {$xright - 0.3}] $ytop]
    pin done metal2 [expr {$x0 + 0.15}] $ydone
    pin vdd  metal2 {*}$port(vdd_f)
    pin vss  metal2 {*}$port(vss_f)
}

# ----------------------------------------------------------------------------
# Bit slices: switch widths
# ----------------------------------------------------------------------------

# Total width of MSPk, MSMk and MSDk for bits 0 to 5. Each switch is drawn as
# equal fingers no wider than the row allows.
set slice_switch_width  {2 3 5 5 10 20}
set slice_finger_max    5

# ----------------------------------------------------------------------------
# Bit slices: local helpers
# ----------------------------------------------------------------------------

# One 0.15 um finger. Its gate bar is narrower than a via and either pad alone
# is under the m1 area rule, so both pads are widened.
proc slice_short {name type x y w flip} {
    global dev
    mos $name $type $x $y $w 0.15 1 $flip
    set xg [lindex $dev($name,gates) 0]
    rect metal1 [expr {$xg - 0.145}] [expr {$y - 0.05}] \
                [expr {$xg + 0.145}] [expr {$y + 0.28}]
    rect metal1 [expr {$xg - 0.2}] [expr {$y + $w + 0.6}] \
                [expr {$xg + 0.2}] [expr {$y + $w + 0.83}]
}

# Cascode row of 2 um fingers: gates on ib from below, sources and drains on
# two tracks across the diffusion
proc slice_cascode {name x y nf drain source} {
    mos $name nfet_01v8_lvt $x $y 2 0.5 $nf
    gate $name bottom ib
    sd $name source $source [expr {$y + 1.44}]
    sd $name drain $drain [expr {$y + 2.24}]
}

# Source strip to the ring below in m1, stepped aside from the gate pad
proc slice_ground {x y direction yring} {
    set xs [expr {$x + 0.5 * $direction}]
    rect metal1 [expr {min($x, $xs) - 0.115}] [expr {$y - 0.2}] \
                [expr {max($x, $xs) + 0.115}] [expr {$y + 0.2}]
    rect metal1 [expr {$xs - 0.115}] $yring [expr {$xs + 0.115}] [expr {$y + 0.2}]
}

proc slice_line {x y1 y2} {
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# A row's n-well with its ring, bare at the bottom for the gate lines, and
# the row's p-tap ring
proc slice_wells {y ya nringl nringr ringl ringr height} {
    tapring ntap $nringl [expr {$y + 4.3}] $nringr [expr {$y + 9.2}] bottom
    rect nwell [expr {$nringl - 0.43}] [expr {$y + 3.87}] \
               [expr {$nringr + 0.43}] [expr {$y + 9.63}]
    via via1 $nringl $ya
    point vdd $ya $nringl
    tapring ptap $ringl $y $ringr [expr {$y + $height}]
}

# ============================================================================
# Periphery of the unit array, drawn at (x0, y0)
# ============================================================================

# Rows from the bottom: the replica cascode with the sign and enable logic,
# bits 0 to 5, then the rail filter (RD1 and the MOS capacitors). Each row
# carries its cascode, its switches and its drivers from left to right.
proc dac_slices {x0 y0} {
    global dev port slice_switch_width slice_finger_max

    # ------------------------------------------------------------------------
    # Frame
    # ------------------------------------------------------------------------

    set row     10.4
    set base    [expr {$y0 + 0.6}]
    set band    [expr {$base + 7 * $row}]
    set top     [expr {$band + 39.5}]
    set ringl   [expr {$x0 + 0.8}]
    set stub    [expr {$x0 + 0.3}]

    set xc      [expr {$x0 + 1.7}]
    set xib     [expr {$x0 + 18.9}]
    set xinp    [expr {$x0 + 20.2}]
    set xinm    [expr {$x0 + 21.2}]
    set xsw     [expr {$x0 + 22.3}]

    # Switch groups are spaced for the widest bit, and the columns to their
    # right follow, but never closer than XR1 in the replica row allows.
    set widest  [tcl::mathfunc::max {*}$slice_switch_width]
    set most    [expr {int(ceil($widest / double($slice_finger_max)))}]
    set span    [expr {1.1 * ($most - 1) + 0.73}]
    set spacing [expr {$span + 1.0}]
    set xvdd    [expr {max($xsw + 2 * $spacing + $span + 1.01, $x0 + 37.4)}]

    set cinv    [expr {$xvdd + 2.6}]
    set cpa     [expr {$cinv + 3.0}]
    set cpb     [expr {$cpa + 1.29}]
    set cma     [expr {$cpb + 2.6}]
    set cmb     [expr {$cma + 1.29}]
    set tbit    [expr {$cinv + 1.4}]
    set tinp    [expr {$cpb + 1.3}]
    set tinm    [expr {$cmb + 1.3}]
    set nringl  [expr {$cinv - 1.67}]
    set nringr  [expr {$cmb + 1.57}]
    set xdrv    [expr {$cmb + 2.6}]
    set xsign   [expr {$cmb + 3.6}]
    set xcode6  [expr {$cmb + 4.6}]
    set ringr   [expr {$cmb + 5.62}]
    set edge    [expr {$ringr - 0.05}]

    # Heights above a row's ring line
    set ysw     0.8
    set yn      2.5
    set yp      6.0
    set upper   3.2
    set ylow    2.24
    set yunit   3.04
    set yhigh   3.84
    set ybit    4.1
    set ysign   4.7
    set ycode6  5.3
    set ycode   5.9

    set trunks [dict create]

    # ------------------------------------------------------------------------
    # Bit slices
    # ------------------------------------------------------------------------

    for {set k 0} {$k <= 5} {incr k} {
        set y [expr {$base + $row * ($k + 1)}]
        set bit bit${k}_n

        # Cascode, folded into two rows for bit 5
        set yc [expr {$y + $ysw}]
        if {$k < 5} {
            slice_cascode s_mc$k $xc $yc [expr {1 << $k}] unit$k sink$k
            dict lappend trunks ib [expr {$yc + 0.115}]
        } else {
            set yc2 [expr {$yc + $upper}]
            slice_cascode s_mc5a $xc $yc  16 unit5 sink5
            slice_cascode s_mc5b $xc $yc2 16 unit5 sink5
            trunk sink5 [expr {$xc + 4.49}] [list [expr {$yc + 1.44}] [expr {$yc2 + 1.44}]]
            trunk unit5 [expr {$xc + 8.44}] [list [expr {$yc + 2.24}] [expr {$yc2 + 2.24}]]
            dict lappend trunks ib [expr {$yc + 0.115}] [expr {$yc2 + 0.115}]
        }
        point sink$k [expr {$y + $ylow}] $stub
        set port(sink$k) [list $x0 [expr {$y + $ylow}]]

        # Switches: each group stands higher than the last, so that the three
        # gate tracks below them take their own levels. MSD is 0.02 um short
        # of a full step to keep its gate track clear of unit.
        set width  [lindex $slice_switch_width $k]
        set count  [expr {int(ceil($width / double($slice_finger_max)))}]
        set finger [expr {$width / double($count)}]
        foreach step {0 1 2} lift {0 0.8 1.58} name {msp msm msd} drain {inp inm vdd} \
                gate [list to_inp$k to_inm$k $bit] level [list $ylow $yhigh $yhigh] {
            set ys [expr {$y + $ysw + $lift}]
            for {set i 0} {$i < $count} {incr i} {
                set device s_$name${k}_$i
                slice_short $device nfet_01v8_lvt \
                    [expr {$xsw + $spacing * $step + 1.1 * $i}] $ys $finger 0
                gate $device bottom $gate
                sd $device drain $drain [expr {$y + $level}]
                sd $device source unit$k [expr {$y + $yunit}]
            }
        }
        dict lappend trunks inp [expr {$y + $ylow}]
        dict lappend trunks inm [expr {$y + $yhigh}]
        dict lappend trunks vdd [expr {$y + $yhigh}]

        # Inverter and the two NOR gates, each PMOS above its NMOS on one
        # m1 gate line
        set ynk [expr {$y + $yn}]
        set ypk [expr {$y + $yp}]
        slice_short s_mb${k}n nfet_01v8 [expr {$cinv - 0.365}] $ynk 0.42 1
        mos s_mb${k}p pfet_01v8_lvt [expr {$cinv - 0.97}] $ypk 0.84 1.0 1 1
        foreach side {p m} ca [list $cpa $cma] cb [list $cpb $cmb] {
            slice_short s_mg$side${k}na nfet_01v8 [expr {$ca - 0.365}] $ynk 0.42 1
            slice_short s_mg$side${k}nb nfet_01v8 [expr {$cb - 0.365}] $ynk 0.42 0
            mos s_mg$side${k}p pfet_01v8_lvt [expr {$ca - 0.97}] $ypk 1.68 1.0 2
        }
        foreach x [list $cinv $cpa $cpb $cma $cmb] {
            slice_line $x [expr {$ynk + 1.02}] [expr {$ypk + 0.295}]
        }

        landing code$k  $cinv [expr {$y + $ycode}]
        landing sign_n  $cpa  [expr {$y + $ysign}]
        landing $bit    $cpb  [expr {$y + $ybit}]
        landing code6   $cma  [expr {$y + $ycode6}]
        landing $bit    $cmb  [expr {$y + $ybit}]
        point code$k [expr {$y + $ycode}] $edge

        # NMOS drains on one level, sources stepped down to the ring
        set yo [expr {$ynk + 0.65}]
        landing $bit [expr {$cinv + 0.22}] $yo
        slice_ground [expr {$cinv - 0.22}] $yo -1 $y
        foreach ca [list $cpa $cma] cb [list $cpb $cmb] out [list to_inp$k to_inm$k] {
            rect metal1 [expr {$ca + 0.105}] [expr {$yo - 0.2}] \
                        [expr {$cb - 0.105}] [expr {$yo + 0.2}]
            landing $out [expr {($ca + $cb) / 2.0}] $yo
            slice_ground [expr {$ca - 0.22}] $yo -1 $y
            slice_ground [expr {$cb + 0.22}] $yo  1 $y
        }

        # PMOS: inverter source to the tap ring in m1, the pull-up stacks
        # fed from vdd_drv at their outer strips
        set ya [expr {$ypk + 0.92}]
        set yb [expr {$ypk + 1.72}]
        rect metal1 $nringl [expr {$ya - 0.2}] [expr {$cinv - 0.53}] [expr {$ya + 0.2}]
        landing $bit [expr {$cinv + 0.645}] $ya
        foreach ca [list $cpa $cma] out [list to_inp$k to_inm$k] {
            landing vdd_drv [expr {$ca - 0.645}] $ya
            landing $out [expr {$ca + 1.935}] $yb
        }

        trunk $bit      $tbit [list [expr {$y + $ysw + 1.695}] $yo [expr {$y + $ybit}] $ya]
        trunk to_inp$k  $tinp [list [expr {$y + $ysw + 0.115}] $yo $yb]
        trunk to_inm$k  $tinm [list [expr {$y + $ysw + 0.915}] $yo $yb]

        dict lappend trunks vdd     $ya
        dict lappend trunks vdd_drv $ya
        dict lappend trunks sign_n  [expr {$y + $ysign}]
        dict lappend trunks code6   [expr {$y + $ycode6}]

        # Wells and rings
        slice_wells $y $ya $nringl $nringr $ringl $ringr $row
    }

    # ------------------------------------------------------------------------
    # Replica row: MCR, XR1, the enable pulls and the two inverters
    # ------------------------------------------------------------------------

    set y $base
    set yc  [expr {$y + $ysw}]
    set yc2 [expr {$yc + $upper}]
    slice_cascode s_mcra $xc $yc  20 nsink ref_c
    slice_cascode s_mcrb $xc $yc2 20 nsink ref_c
    trunk ref_c [expr {$xc + 4.49}] [list [expr {$yc + 1.44}] [expr {$yc2 + 1.44}]]
    trunk nsink [expr {$xc + 8.44}] [list [expr {$yc + 2.24}] [expr {$yc2 + 2.24}]]
    dict lappend trunks ib [expr {$yc + 0.115}] [expr {$yc2 + 0.115}]

    # ref_c leaves from the lower row and nsink from the upper one, 4 um apart.
    point ref_c [expr {$y + $ylow}] $stub
    point nsink [expr {$yc2 + 2.24}] $stub
    set port(ref_c) [list $x0 [expr {$y + $ylow}]]
    set port(nsink) [list $x0 [expr {$yc2 + 2.24}]]

    # MOFF1 and MOFF2 sit at different heights, so that their drains reach
    # ib and nsink on separate levels.
    slice_short s_moff1 nfet_01v8 [expr {$xsw + 0.7}] [expr {$y + 1.3}] 1 0
    slice_short s_moff2 nfet_01v8 [expr {$xsw + 2.7}] [expr {$y + 2.1}] 1 0
    gate s_moff1 bottom en_n
    gate s_moff2 bottom en_n
    sd s_moff1 drain ib    [expr {$y + $ylow}]
    sd s_moff2 drain nsink [expr {$y + $yunit}]
    slice_ground [lindex $dev(s_moff1,source) 0] [expr {$y + $ylow}]  1 $y
    slice_ground [lindex $dev(s_moff2,source) 0] [expr {$y + $yunit}] 1 $y
    dict lappend trunks ib [expr {$y + $ylow}]

    hres s_r1 $xsw [expr {$y + 8.0 - 0.175}] 11
    head s_r1 end1 ib
    head s_r1 end2 nsink
    trunk nsink $dev(s_r1,end2) [list [expr {$y + $yunit}] [expr {$y + 8.0}]]
    dict lappend trunks ib [expr {$y + 8.0}]

    # Enable inverter on the left, sign inverter on the right
    set ynk [expr {$y + $yn}]
    set ypk [expr {$y + $yp}]
    slice_short s_minn nfet_01v8 [expr {$cinv - 0.365}] $ynk 0.42 1
    mos s_mip pfet_01v8_lvt [expr {$cinv - 0.97}] $ypk 0.84 1.0 1 1
    slice_short s_msgn nfet_01v8 [expr {$cpa - 0.365}] $ynk 0.42 0
    mos s_msgp pfet_01v8_lvt [expr {$cpa - 0.97}] $ypk 0.84 1.0 1 0
    foreach x [list $cinv $cpa] {
        slice_line $x [expr {$ynk + 1.02}] [expr {$ypk + 0.295}]
    }
    landing en    $cinv [expr {$y + $ycode}]
    landing code6 $cpa  [expr {$y + $ycode6}]
    point en    [expr {$y + $ycode}]  $edge
    point code6 [expr {$y + $ycode6}] $edge

    set yo [expr {$ynk + 0.65}]
    set ya [expr {$ypk + 0.92}]
    landing en_n   [expr {$cinv + 0.22}] $yo
    landing sign_n [expr {$cpa - 0.22}]  $yo
    slice_ground [expr {$cinv - 0.22}] $yo -1 $y
    slice_ground [expr {$cpa + 0.22}]  $yo  1 $y
    rect metal1 $nringl [expr {$ya - 0.2}] [expr {$cinv - 0.53}] [expr {$ya + 0.2}]
    rect metal1 [expr {$cpa + 0.53}] [expr {$ya - 0.2}] $nringr [expr {$ya + 0.2}]
    landing en_n   [expr {$cinv + 0.645}] $ya
    landing sign_n [expr {$cpa - 0.645}]  $ya

    trunk en_n   $tbit [list [expr {$y + 1.415}] [expr {$y + 2.215}] $yo $ya]
    trunk sign_n [expr {$cpa - 0.6}] [list $yo [expr {$y + $ysign}] $ya]
    dict lappend trunks vdd    $ya
    dict lappend trunks sign_n [expr {$y + $ysign}]
    dict lappend trunks code6  [expr {$y + $ycode6}]

    slice_wells $y $ya $nringl $nringr $ringl $ringr $row

    # ------------------------------------------------------------------------
    # Rail filter: RD1 in five series bodies, then the MOS capacitors
    # ------------------------------------------------------------------------

    set y $band
    for {set k 0} {$k < 5} {incr k} {
        hres s_rd1_$k [expr {$x0 + 2.0}] [expr {$y + 1.5 + 2.0 * $k - 0.175}] 43
    }
    foreach {first end} {0 end2  1 end1  2 end2  3 end1} {
        set x $dev(s_rd1_$first,$end)
        rect metal1 [expr {$x - 0.15}] [expr {$dev(s_rd1_$first,y) - 0.125}] \
                    [expr {$x + 0.15}] [expr {$dev(s_rd1_$first,y) + 2.125}]
    }
    head s_rd1_0 end1 vdd
    head s_rd1_4 end2 vdd_drv
    set yvdd $dev(s_rd1_0,y)
    point vdd $yvdd $stub
    point vdd $yvdd $edge
    set port(vdd_s) [list $x0 $yvdd]
    dict lappend trunks vdd $yvdd
    dict lappend trunks vdd_drv $dev(s_rd1_4,y)

    # Two rows of four 12/10 um fingers with a tap line between them, because
    # one row of 24 um fingers leaves its middle beyond the latch-up distance.
    foreach half {a b} ycap [list [expr {$y + 11.3}] [expr {$y + 25.8}]] {
        mos s_mcd$half nfet_01v8 [expr {$x0 + 2.0}] $ycap 12 10 4
        gate s_mcd$half bottom vdd_drv
        set yvss [expr {$ycap + 6.44}]
        sd s_mcd$half drain  vss $yvss
        sd s_mcd$half source vss $yvss
        via via1 $ringl $yvss
        point vss $yvss $ringl
        dict lappend trunks vdd_drv [expr {$ycap + 0.115}]
    }
    point vss $yvss $stub
    set port(vss_s) [list $x0 $yvss]

    tapring ptap $ringl $y $ringr [expr {$y + 25.0}]
    tapring ptap $ringl [expr {$y + 25.0}] $ringr $top

    # ------------------------------------------------------------------------
    # Trunks, tracks and ports
    # ------------------------------------------------------------------------

    foreach {net x} [list ib $xib inp $xinp inm $xinm vdd $xvdd \
                          vdd_drv $xdrv sign_n $xsign code6 $xcode6] {
        trunk $net $x [dict get $trunks $net]
    }

    # ib, inp and inm run on to the bottom edge
    foreach net {ib inp inm} x [list $xib $xinp $xinm] {
        set ymin [lindex [lsort -real [dict get $trunks $net]] 0]
        rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $ymin
        pin $net metal3 $x [expr {$y0 + 0.3}]
    }

    draw_tracks

    for {set k 0} {$k <= 5} {incr k} {
        pin code$k metal2 $edge [expr {$base + $row * ($k + 1) + $ycode}]
    }
    pin code6 metal2 $edge [expr {$base + $ycode6}]
    pin en    metal2 $edge [expr {$base + $ycode}]
    pin vdd   metal2 $edge $yvdd
    pin vss   metal1 $ringr [expr {$band + 20.0}]
}

# ----------------------------------------------------------------------------
# Joins between the parts
# ----------------------------------------------------------------------------

# Each slice stub lands straight on its trunk. nsink drops beside the trunks
# and crosses under them in m2.
proc join_slices {} {
    global port
    foreach net {sink0 sink1 sink2 sink3 sink4 sink5 ref_c} {
        lassign $port(trunk_$net) xt y1 y2
        lassign $port($net) xs ys
        trunk $net $xt [list $y1 $ys]
        point $net $ys $xs
    }

    lassign $port(array_nsink) xe ye
    lassign $port(nsink) xs ys
    set xn [expr {$xe - 0.6}]
    rect metal3 [expr {$xn - 0.25}] [expr {$ys - 0.2}] [expr {$xn + 0.25}] [expr {$ye + 0.25}]
    via via2 $xn $ys 0.4 0.4
    point nsink $ys $xn
    point nsink $ys $xs

    set xring [expr {[lindex $port(trunk_sink0) 0] - 1.6}]
    foreach y [list [lindex $port(vss_s) 1] [expr {[lindex $port(ref_c) 1] - 2.0}]] {
        rect metal1 [expr {$xring - 0.165}] [expr {$y - 0.2}] \
                    [expr {[lindex $port(vss_s) 0] + 0.9}] [expr {$y + 0.2}]
    }
    draw_tracks
}

# The filter's ends step onto the array's gate lines, nsink_f below nsink
proc join_filter {} {
    global port filter
    foreach net {nsink_f nsink} {
        lassign $filter($net) xf yf
        lassign $port(array_$net) xa ya
        rect metal3 [expr {$xf - 0.3}] [expr {min($yf, $ya) - 0.3}] \
                    [expr {$xa + 0.3}] [expr {max($yf, $ya) + 0.25}]
    }

    lassign $filter(vss) xf yf
    lassign $port(array_ring) xa
    rect metal2 [expr {$xf - 0.3}] [expr {$yf - 0.2}] [expr {$xa + 0.2}] [expr {$yf + 0.2}]
    via via1 $xa $yf
}

# vdd runs from the filter's rail under the array to the slices' rail
proc join_vdd {ybelow} {
    global port filter
    lassign $filter(vdd) xf yf
    lassign $port(vdd_s) xs ys
    set x1 [expr {$xf + 1.0}]
    set x2 [expr {$xs - 0.6}]
    rect metal2 [expr {$xf - 0.3}] [expr {$yf - 0.2}] [expr {$x1 + 0.3}] [expr {$yf + 0.2}]
    rect metal2 [expr {$x2 - 0.3}] [expr {$ys - 0.2}] [expr {$xs + 0.3}] [expr {$ys + 0.2}]
    foreach x [list $x1 $x2] y [list $yf $ys] {
        via via2 $x $y 0.4 0.4
        rect metal3 [expr {$x - 0.25}] [expr {$ybelow - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect metal3 [expr {$x1 - 0.25}] [expr {$ybelow - 0.25}] [expr {$x2 + 0.25}] [expr {$ybelow + 0.25}]
}

# ============================================================================
# Layout: filter, unit array, bit slices from left to right
# ============================================================================

drc off
load tia_dac

dac_filter 0 0
foreach net {nsink nsink_f vdd vss} key {nsink nsink_f vdd_f vss_f} {
    set filter($net) $port($key)
}

set xarray [expr {[lindex $filter(nsink) 0] + 3.0}]
dac_array $xarray 0
set port(array_ring) [list $xarray]
join_filter

dac_slices [expr {[lindex $array_box 2] + 1.5}] 1.0
join_slices
join_vdd -2.0

file mkdir build/layout
gds write build/layout/tia_dac.gds
quit -noprompt
