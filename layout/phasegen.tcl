set layout_dir [file dirname [file normalize [info script]]]
load phasegen -silent
source [file join $layout_dir stage.tcl]
source [file join $layout_dir lvlshift.tcl]

# FLOORPLAN
# Stages 0 1 2 run left to right over 5 4 3. Every cell of the lower row is its
# upper twin turned by 180 degrees about the column's centre, so both rows share
# the VSS rail on the centre line and every lower link is a turned copy of an
# upper one. A dummy stage closes each end of both rows. Each shifter sits over
# or under its own stage, centred on the stage's two buffer outputs, with its two
# tap inverters.
set centre 0.8 ;# top of the shared VSS rail
set gap 4.0 ;# stage row to shifter row, room for both guard rings
set shifter_width 20.0
set shifter_height 20.1
set shifter_in_y 4.075
set shifter_out_y 17.0
set shifter_vdd_y 15.275
set shifter_outp_x 5.0
set shifter_outn_x 15.0
set inverter_in_x 4.8
set inverter_out_xy {3.23 3.4}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Wires are 0.3 um wide on metal 3 and 4 and centred on the given line.
proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc pad_label {name x y} {
    port_label $name metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# A cut with its landings on the metals below and above, centred at (x, y).
proc via_at {cut x y} {
    lassign [dict get {
        via1 {metal1 0.2 0.13 metal2 0.2}
        via2 {metal2 0.2 0.14 metal3 0.25}
        via3 {metal3 0.2 0.16 metal4 0.2}
    } $cut] below below_half cut_half above above_half
    foreach {layer half} [list $below $below_half $cut $cut_half $above $above_half] {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {cell x y {flip ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $flip child 0 0 parent ${x}um ${y}um
    }
}

# P-type tap ring tied to VSS on metal 1, drawn as four bars around a region.
proc tap_ring {x1 y1 x2 y2 {kind psubdiff}} {
    set width 0.6
    foreach {a b c d} [list \
            [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1 \
            [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}] \
            [expr {$x1 - $width}] $y1 $x1 $y2 \
            $x2 $y1 [expr {$x2 + $width}] $y2] {
        rect $kind $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list \
            [expr {$x1 - $width + 0.13}] [expr {$y1 - $width + 0.13}] [expr {$x2 + $width - 0.13}] [expr {$y1 - 0.13}] \
            [expr {$x1 - $width + 0.13}] [expr {$y2 + 0.13}] [expr {$x2 + $width - 0.13}] [expr {$y2 + $width - 0.13}] \
            [expr {$x1 - $width + 0.13}] [expr {$y1 + 0.13}] [expr {$x1 - 0.13}] [expr {$y2 - 0.13}] \
            [expr {$x2 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 + $width - 0.13}] [expr {$y2 - 0.13}]] {
        rect ${kind}cont $a $b $c $d
        rect viali $a $b $c $d
    }
}

# A point of column c's upper cells seen in its lower twin
proc turned {column x y} {
    global pitch centre
    return [list [expr {(2 * $column + 1) * $pitch - $x}] [expr {$centre - $y}]]
}

proc turned_points {column points} {
    set result {}
    foreach {x y} $points {
        lappend result {*}[turned $column $x $y]
    }
    return $result
}

# Metal 3 runs along x, metal 4 along y, with a via at every turn.
proc route {points} {
    foreach {x1 y1} [lrange $points 0 1] break
    foreach {x2 y2} [lrange $points 2 end] {
        if {$y1 == $y2} {
            hwire metal3 $y1 $x1 $x2
        } elseif {$x1 == $x2} {
            via_at via3 $x1 $y1
            vwire metal4 $x1 $y1 $y2
            via_at via3 $x2 $y2
        } else {
            error "route: diagonal step from ($x1, $y1) to ($x2, $y2)"
        }
        set x1 $x2
        set y1 $y2
    }
}

proc route_length {points} {
    set length 0.0
    foreach {x1 y1} [lrange $points 0 1] break
    foreach {x2 y2} [lrange $points 2 end] {
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
        set x1 $x2
        set y1 $y2
    }
    return $length
}

# Port of a stage in column c and row top or bottom
proc stage_port {column row name} {
    global pitch
    lassign [dict get $stage::geometry $name] x y
    set x [expr {$column * $pitch + $x}]
    if {$row eq "bottom"} {
        return [turned $column $x $y]
    }
    return [list $x $y]
}

# RING LINKS
# Every link leaves its stage's output stub on its own track under the core and
# runs straight to the next stage's gate riser. VSS shields run the whole row
# on either side of each track, so the p and n links of a stage never meet.
proc link {from_column to_column row} {
    foreach {out in} {outp inp outn inn} {
        lassign [stage_port $from_column $row $out] x1 y1
        lassign [stage_port $to_column $row $in] x2 y2
        route [list $x1 $y1 $x2 $y2]
        lappend ::link_lengths [route_length [list $x1 $y1 $x2 $y2]]
    }
}

# The fold joins stage 2 to stage 3 at the right end, the pair nested, so
# neither crosses. The outer wire turns as late as its length allows; the inner
# one, whose turn is shorter, takes up the difference in a metal 4 jog on its
# way down. A VSS strap on metal 4 runs down between the two risers.
proc fold {column} {
    global link_length
    foreach {out in} {outp inp outn inn} {
        lassign [stage_port $column top $out] x1 y1
        lassign [stage_port $column bottom $in] x2 y2
        set wire($out) [list $x1 $y1 $x2 $y2]
    }
    lassign $wire(outp) - yp1 - yp2
    lassign $wire(outn) - yn1 - yn2
    if {abs($yp1 - $yp2) > abs($yn1 - $yn2)} {
        set outer outp
        set inner outn
    } else {
        set outer outn
        set inner outp
    }

    lassign $wire($outer) x1 y1 x2 y2
    set xo [expr {($link_length - abs($y1 - $y2) + $x1 + $x2) / 2.0}]
    set points [list $x1 $y1 $xo $y1 $xo $y2 $x2 $y2]
    route $points
    lappend ::link_lengths [route_length $points]

    lassign $wire($inner) x1 y1 x2 y2
    set xi [expr {$xo - 2.0}]
    shield_strap [expr {$xo - 1.0}]
    set short [expr {$link_length - (2 * $xi - $x1 - $x2 + abs($y1 - $y2))}]
    set side [expr {$short / 2.0}]
    set upper [expr {$y1 - 0.65}]
    set lower [expr {$y2 + 0.65}]
    via_at via3 $xi $y1
    vwire metal4 $xi $y1 $upper
    hwire metal4 $upper $xi [expr {$xi - $side}]
    vwire metal4 [expr {$xi - $side}] $upper $lower
    hwire metal4 $lower [expr {$xi - $side}] $xi
    vwire metal4 $xi $lower $y2
    via_at via3 $xi $y2
    hwire metal3 $y1 $x1 $xi
    hwire metal3 $y2 $xi $x2
    lappend ::link_lengths [expr {[route_length [list $x1 $y1 $xi $y1 $xi $y2 $x2 $y2]] + $short}]
}

# The crossover closes the ring at the left end: p5 to inn0 and n5 to inp0. Each
# wire turns at the point that gives it the straight links' length, and the two
# cross once, n5's upper run over p5's riser. A VSS strap runs between the risers.
proc crossover {column} {
    global link_length
    set turns {}
    foreach {out in} {outp inn outn inp} {
        lassign [stage_port $column bottom $out] x1 y1
        lassign [stage_port $column top $in] x2 y2
        set xc [expr {($x1 + $x2 + abs($y2 - $y1) - $link_length) / 2.0}]
        set points [list $x1 $y1 $xc $y1 $xc $y2 $x2 $y2]
        route $points
        lappend ::link_lengths [route_length $points]
        lappend turns $xc
    }
    shield_strap [expr {([lindex $turns 0] + [lindex $turns 1]) / 2.0}]
}

# Metal 4 VSS strap across both rows' shields, tied to each of them
proc shield_strap {x} {
    global centre
    set levels {}
    foreach y [lrange $stage::shields 1 end] {
        lappend levels $y [expr {$centre - $y}]
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
    foreach y $levels {
        via_at via3 $x $y
    }
    via_at via3 $x [lindex $stage::shields 0]
}

# Rows of VSS shields along the link tracks. In every column a metal 4 strap
# joins the three shields of each row, and the strip over the rail drops onto it.
proc shields {} {
    global pitch centre
    foreach y [lrange $stage::shields 1 end] {
        foreach level [list $y [expr {$centre - $y}]] {
            hwire metal3 $level 0.3 [expr {5 * $pitch - 0.3}]
        }
    }
    # The two shields over the rail are one strip.
    set y [lindex $stage::shields 0]
    rect metal3 0.15 [expr {$centre - $y - 0.15}] [expr {5 * $pitch - 0.15}] [expr {$y + 0.15}]
    foreach column {0 1 2 3 4} {
        set x [expr {$column * $pitch + $::shield_tie_x}]
        set points {}
        foreach y $stage::shields {
            lappend points $x $y
        }
        # The stack onto the rail leans towards the rail's middle.
        foreach {xt yt toward} [list $x [lindex $stage::shields 0] -1 {*}[turned $column $x [lindex $stage::shields 0]] 1] {
            via_at via3 $xt $yt
            rect via2 [expr {$xt - 0.14}] [expr {$yt - 0.14}] [expr {$xt + 0.14}] [expr {$yt + 0.14}]
            set far [expr {$yt + $toward * 0.3}]
            rect metal2 [expr {$xt - 0.185}] [expr {min($yt - 0.14, $far)}] [expr {$xt + 0.185}] [expr {max($yt + 0.14, $far)}]
            set near [expr {$yt + $toward * 0.03}]
            set far [expr {$yt + $toward * 0.29}]
            rect via1 [expr {$xt - 0.13}] [expr {min($near, $far)}] [expr {$xt + 0.13}] [expr {max($near, $far)}]
        }
        vwire metal4 $x [lindex $stage::shields 0] [lindex $stage::shields end]
        foreach y $stage::shields {
            via_at via3 $x $y
        }
        lassign [turned $column $x 0] xt
        vwire metal4 $xt [expr {$centre - [lindex $stage::shields 0]}] [expr {$centre - [lindex $stage::shields end]}]
        foreach y $stage::shields {
            via_at via3 $xt [expr {$centre - $y}]
        }
    }
}

# TAPS
# Each buffer output climbs on metal 4 to its shifter's input track and runs on
# metal 3 over the shifter's input pad to its tap inverter's input, so the
# shifter and the inverter share one wire. p and n mirror each other.
proc tap {column row} {
    global pitch stage_height gap shifter_in_y shifter_x inverter_in_x shifter_width
    set ys [expr {$stage_height + $gap + $shifter_in_y}]
    set x0 [expr {$column * $pitch + $shifter_x}]
    foreach {buffer xin xpad} [list bufp [expr {$x0 + $inverter_in_x}] [expr {$x0 + 9.0}] \
            bufn [expr {$x0 + $shifter_width + 1.0 - $inverter_in_x}] [expr {$x0 + 12.0}]] {
        lassign [stage_port $column top $buffer] xb yb
        set points [list $xb $yb $xb $ys $xin $ys]
        # Full pad width from the shifter's input pad to the turn, so that no
        # notch is left beside the pad.
        set widening [list $xpad [expr {$ys - 0.3}] $xb [expr {$ys + 0.3}]]
        if {$row eq "bottom"} {
            set points [turned_points $column $points]
            set widening [turned_points $column $widening]
        }
        route $points
        lassign $widening wx1 wy1 wx2 wy2
        rect metal3 [expr {min($wx1, $wx2)}] [expr {min($wy1, $wy2)}] [expr {max($wx1, $wx2)}] [expr {max($wy1, $wy2)}]
    }
}

proc draw_phasegen {} {
    global pitch stage_height shifter_height shifter_out_y gap centre shifter_x shifter_width
    load phasegen -silent
    box values -100um -100um 300um 100um
    select area
    delete

    set top_shifter_y [expr {$stage_height + $gap}]
    set bottom_shifter_y [expr {$centre - $stage_height - $gap}]

    # CELLS
    foreach column {0 4} {
        place stage_dummy [expr {$column * $pitch}] 0
        place stage_dummy [expr {($column + 1) * $pitch}] $centre 180
    }
    foreach column {1 2 3} {
        set x [expr {$column * $pitch}]
        set x_turned [expr {($column + 1) * $pitch}]
        set xs [expr {$x + $shifter_x}]
        set xs_turned [expr {$x_turned - $shifter_x}]
        place stage $x 0
        place stage $x_turned $centre 180
        place lvlshift $xs $top_shifter_y
        place lvlshift $xs_turned $bottom_shifter_y 180
        place tapinv $xs $top_shifter_y
        place tapinv [expr {$xs + $shifter_width + 1.0}] $top_shifter_y h
        place tapinv $xs_turned $bottom_shifter_y 180
        place tapinv [expr {$xs_turned - $shifter_width - 1.0}] $bottom_shifter_y v
    }

    # RING
    set ::link_lengths {}
    link 1 2 top
    link 2 3 top
    link 3 2 bottom
    link 2 1 bottom
    fold 3
    crossover 1
    shields
    foreach column {1 2 3} {
        tap $column top
        tap $column bottom
    }
    puts "link lengths (um): $::link_lengths"

    # GUARD RINGS
    # One tap ring around both ring rows and one around each shifter row, all on VSS.
    set ring_x1 -0.4
    set ring_x2 [expr {5 * $pitch + 0.4}]
    set ring_y1 [expr {$centre - $stage_height - 0.4}]
    set ring_y2 [expr {$stage_height + 0.4}]
    tap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    # The shifter rings keep 1.4 um from the 3.3 V well taps (diff/tap.20).
    set margin 1.4
    set sx1 [expr {$pitch + $shifter_x - $margin}]
    set sx2 [expr {3 * $pitch + $shifter_x + $shifter_width + $margin}]
    tap_ring $sx1 [expr {$top_shifter_y - $margin}] $sx2 [expr {$top_shifter_y + $shifter_height + $margin}] mvpsubdiff
    set turned_x1 [expr {2 * $pitch - $shifter_x - $shifter_width}]
    set turned_x2 [expr {4 * $pitch - $shifter_x}]
    tap_ring [expr {$turned_x1 - $margin}] [expr {$bottom_shifter_y - $shifter_height - $margin}] \
        [expr {$turned_x2 + $margin}] [expr {$bottom_shifter_y + $margin}] mvpsubdiff

    # The shifters of a row sit apart, so their rails and VDD line are bridged.
    foreach column {1 2} {
        set x1 [expr {$column * $pitch + $shifter_x + $shifter_width}]
        set x2 [expr {($column + 1) * $pitch + $shifter_x}]
        foreach {layer y1 y2} [list metal1 0 0.8 metal2 15.1 15.45 metal1 19.3 20.1] {
            rect $layer $x1 [expr {$top_shifter_y + $y1}] $x2 [expr {$top_shifter_y + $y2}]
            set xa [expr {($column + 1) * $pitch - $shifter_x}]
            set xb [expr {($column + 2) * $pitch - $shifter_x - $shifter_width}]
            rect $layer $xa [expr {$centre - $top_shifter_y - $y2}] $xb [expr {$centre - $top_shifter_y - $y1}]
        }
    }

    # VSS
    # The centre rail and the shifter rails reach their rings on metal 1, and the
    # rings are strapped together in every column.
    rect metal1 [expr {$ring_x1 - 0.1}] 0 0 $centre
    set x_first [expr {$pitch + $shifter_x}]
    rect metal1 [expr {$x_first - $margin - 0.1}] $top_shifter_y $x_first [expr {$top_shifter_y + 0.8}]
    rect metal1 $turned_x2 [expr {$bottom_shifter_y - 0.8}] [expr {$turned_x2 + $margin + 0.1}] $bottom_shifter_y
    foreach column {1 2 3} {
        set x [expr {$column * $pitch + $shifter_x + 2.0}]
        rect metal1 $x [expr {$stage_height + 0.5}] [expr {$x + 1.0}] [expr {$top_shifter_y - $margin - 0.1}]
        lassign [turned $column $x 0] xt
        rect metal1 [expr {$xt - 1.0}] [expr {$bottom_shifter_y + $margin + 0.1}] $xt [expr {$centre - $stage_height - 0.5}]
    }
    port_label VSS metal1 [expr {$ring_x1 - 0.55}] 0 [expr {$ring_x1 - 0.05}] $centre

    # SPINES
    # Supplies and bias lines of the two rows meet on metal 3 spines left of the
    # rings. Lines leave the cells on metal 2 and cross the rings there.
    foreach {name x} {en_b -2.0 ntail -3.0 ptail -4.0 VDD -5.2 VDDH -6.6} {
        set spine($name) $x
    }
    foreach name {en_b ntail ptail} {
        set y [dict get $stage::geometry $name]
        foreach level [list $y [expr {$centre - $y}]] {
            rect metal2 $spine($name) [expr {$level - 0.15}] 0 [expr {$level + 0.15}]
            via_at via2 $spine($name) $level
        }
        port_label $name metal3 [expr {$spine($name) - 0.3}] [expr {$centre - $y}] [expr {$spine($name) + 0.3}] $y
    }
    set vdd_rail [expr {$stage_height - 0.4}]
    set vdd_line [expr {$top_shifter_y + $::shifter_vdd_y}]
    set vddh_rail [expr {$top_shifter_y + $shifter_height - 0.4}]
    foreach level [list $vdd_rail [expr {$centre - $vdd_rail}]] {
        via_at via1 0.4 $level
        rect metal2 $spine(VDD) [expr {$level - 0.2}] 0.4 [expr {$level + 0.2}]
        via_at via2 $spine(VDD) $level
    }
    foreach level [list $vdd_line [expr {$centre - $vdd_line}]] {
        set x_end [expr {$level > 0 ? $x_first : $turned_x1}]
        rect metal2 $spine(VDD) [expr {$level - 0.15}] [expr {$x_end + 0.5}] [expr {$level + 0.15}]
        via_at via2 $spine(VDD) $level
    }
    port_label VDD metal3 [expr {$spine(VDD) - 0.3}] [expr {$centre - $vdd_line}] [expr {$spine(VDD) + 0.3}] $vdd_line
    foreach level [list $vddh_rail [expr {$centre - $vddh_rail}]] {
        set x_end [expr {$level > 0 ? $x_first : $turned_x1}]
        via_at via1 [expr {$x_end + 0.4}] $level
        rect metal2 $spine(VDDH) [expr {$level - 0.2}] [expr {$x_end + 0.4}] [expr {$level + 0.2}]
        via_at via2 $spine(VDDH) $level
    }
    port_label VDDH metal3 [expr {$spine(VDDH) - 0.3}] [expr {$centre - $vddh_rail}] [expr {$spine(VDDH) + 0.3}] $vddh_rail

    # SIGNAL PORTS
    # Stage k of the upper row sits in column k+1, stage k of the lower row in
    # column 6-k.
    foreach {stage column row} {0 1 top 1 2 top 2 3 top 3 3 bottom 4 2 bottom 5 1 bottom} {
        foreach {name x} [list P $::shifter_outp_x Pb $::shifter_outn_x] {
            set xp [expr {$column * $pitch + $shifter_x + $x}]
            set yp [expr {$top_shifter_y + $shifter_out_y}]
            if {$row eq "bottom"} {
                lassign [turned $column $xp $yp] xp yp
            }
            pad_label $name$stage $xp $yp
        }
    }

    # Stage 0 takes the kick, the other stages tie kickn up or down to the ring.
    lassign [stage_port 1 top kickn] xk yk
    pad_label kick $xk $yk
    foreach {column row} {2 top 3 top 1 bottom 2 bottom 3 bottom} {
        lassign [stage_port $column $row kickn] xk yk
        set yt [expr {$row eq "top" ? $ring_y2 + 0.3 : $ring_y1 - 0.3}]
        route [list $xk $yk $xk $yt]
        via_at via2 $xk $yt
        via_at via1 $xk $yt
    }

    # ring_clk and tap1 come from the inverters on the n taps of stages 0 and 1.
    lassign $::inverter_out_xy xo yo
    pad_label ring_clk [expr {$pitch + $shifter_x + $shifter_width + 1.0 - $xo}] [expr {$top_shifter_y + $yo}]
    pad_label tap1 [expr {2 * $pitch + $shifter_x + $shifter_width + 1.0 - $xo}] [expr {$top_shifter_y + $yo}]
}

draw_stage_dummy
draw_stage
set pitch [dict get $stage::geometry width]
set stage_height [dict get $stage::geometry height]
# The shifter's axis sits midway between the stage's two buffer outputs.
set shifter_x [expr {([lindex [dict get $stage::geometry bufp] 0] + [lindex [dict get $stage::geometry bufn] 0]) / 2.0 - 10.5}]
set shield_tie_x 11.0
set link_length [expr {[lindex [dict get $stage::geometry inp] 0] + $pitch - [lindex [dict get $stage::geometry outp] 0]}]
draw_lvlshift
draw_tapinv
draw_phasegen
units microns
select top cell
puts "phasegen bounding box (um): [box values]"
writeall force
gds write phasegen.gds
quit -noprompt
