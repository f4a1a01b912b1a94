set layout_dir [file dirname [file normalize [info script]]]
load phasegen -silent
source [file join $layout_dir stage.tcl]
source [file join $layout_dir lvlshift.tcl]

# FLOORPLAN
# Stages 0 1 2 run left to right over 5 4 3. Every cell of the lower row is its
# upper twin turned by 180 degrees about the column's centre, so both rows share the
# VSS rail on the centre line and every link of the lower row is a turned copy of
# one in the upper row. A dummy stage closes each end of both rows. Each shifter
# sits over or under its own stage in the same column, with its two tap inverters.
set pitch 20.0
set stage_height 22.2
set shifter_height 20.1
set track_y 7.775 ;# inp pad row of the stage, inn outp outn follow at 1 um steps
set shifter_in_y 4.075
set shifter_out_y 17.0
set gap 4.0 ;# stage row to shifter row, room for both guard rings
set stub 0.8 ;# link step off and onto the pads
set track_offset 2.5 ;# link track beyond the pads
set bias_line_y {ntail 1.18 ptail 21.11 en_b 6.6}
set shifter_vdd_y 15.275
set shifter_outp_x 5.0
set shifter_outn_x 15.0
set kickn_xy {15.4 9.53}
set bufp_xy {4.8 14.6}
set centre 0.8 ;# top of the shared VSS rail
set shifter_inp_x 9.0
set shifter_inn_x 12.0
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

# A point of column c's upper cells seen in its lower twin, turned by 180 degrees
proc turned {column x y} {
    global pitch centre
    return [list [expr {(2 * $column + 1) * $pitch - $x}] [expr {$centre - $y}]]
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

# RING LINKS
# Pads sit at x 9 (p side) and 12 (n side) of every stage, inputs below outputs.
# p links run on a track on the centre side of the pads and n links on a track on
# the outer side, so the two halves of a link, which switch in opposite directions,
# stay apart. Each link steps off its output pad forwards and onto its input pad
# from behind, so the links of one track never overlap.
proc stage_pad {column row name} {
    global pitch track_y
    set x [expr {$column * $pitch + ($name in {inp outp} ? 9.0 : 12.0)}]
    set offset [dict get {inp 0 inn 1 outp 2 outn 3} $name]
    set y [expr {$track_y + $offset}]
    if {$row eq "bottom"} {
        return [turned $column $x $y]
    }
    return [list $x $y]
}

proc route {points} {
    foreach {x1 y1} [lrange $points 0 1] break
    foreach {x2 y2} [lrange $points 2 end] {
        if {$y1 == $y2} {
            hwire metal3 $y1 $x1 $x2
        } else {
            via_at via3 $x1 $y1
            vwire metal4 $x1 $y1 $y2
            via_at via3 $x2 $y2
        }
        set x1 $x2
        set y1 $y2
    }
}

proc link {from_column to_column row} {
    global stub track_offset
    set direction [expr {$to_column > $from_column ? 1 : -1}]
    set outward [expr {$row eq "top" ? 1 : -1}]
    foreach {out in side} {outp inp -1 outn inn 1} {
        lassign [stage_pad $from_column $row $out] x1 y1
        lassign [stage_pad $to_column $row $in] x2 y2
        set xo [expr {$x1 + $direction * $stub}]
        set xi [expr {$x2 - $direction * $stub}]
        if {$side < 0} {
            set yt [expr {$y2 - $outward * $track_offset}]
        } else {
            set yt [expr {$y1 + $outward * $track_offset}]
        }
        route [list $x1 $y1 $xo $y1 $xo $yt $xi $yt $xi $y2 $x2 $y2]
    }
}

# The row ends close the ring through the centre line on metal 4, each wire down
# its own pad column with a side step near the centre line that makes it as long
# as a straight link. At the stage 0 end the two wires step at different heights,
# so that they cross once, on different metals.
proc crossing {column from_row out to_row in step {level 0.4}} {
    global pitch stub track_offset
    set straight [expr {$pitch + 2.0 * $stub + 2.0 + 2.0 * $track_offset}]
    lassign [stage_pad $column $from_row $out] x1 y1
    lassign [stage_pad $column $to_row $in] x2 y2
    set width [expr {($straight - abs($y2 - $y1) - abs($x2 - $x1)) / 2.0}]
    if {$width < 0.8} {
        error "crossing $out to $in: $width um side step"
    }
    set xs [expr {$x1 + $step * $width}]
    route [list $x1 $y1 $x1 $level $xs $level $xs $y2 $x2 $y2]
}

proc crossings {} {
    crossing 3 top outp bottom inp -1
    crossing 3 top outn bottom inn 1
    crossing 1 bottom outp top inn -1 1.0
    crossing 1 bottom outn top inp -1 -0.2
}

# TAPS
# Each buffer output climbs on metal 4 from its pad to the shifter's input track
# and turns inwards on metal 3 to the shifter's input pad. Its tap inverter's input
# sits on the corner, so the shifter and the inverter share one wire.
proc tap {column row} {
    global pitch stage_height gap shifter_in_y bufp_xy shifter_inp_x shifter_inn_x
    lassign $bufp_xy xb yb
    set ys [expr {$stage_height + $gap + $shifter_in_y}]
    set x0 [expr {$column * $pitch}]
    foreach {xbuf xin} [list $xb $shifter_inp_x [expr {21.0 - $xb}] $shifter_inn_x] {
        set points [list [expr {$x0 + $xbuf}] $yb [expr {$x0 + $xbuf}] $ys [expr {$x0 + $xin}] $ys]
        if {$row eq "bottom"} {
            set turned_points {}
            foreach {x y} $points {
                lappend turned_points {*}[turned $column $x $y]
            }
            set points $turned_points
        }
        route $points
    }
}

proc draw_phasegen {} {
    global pitch stage_height shifter_height shifter_out_y gap centre
    # Start from an empty cell, because load reads back a copy saved earlier.
    load phasegen -silent
    box values -100um -100um 200um 100um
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
        place stage $x 0
        place stage $x_turned $centre 180
        place lvlshift $x $top_shifter_y
        place lvlshift $x_turned $bottom_shifter_y 180
        place tapinv $x $top_shifter_y
        place tapinv [expr {$x + 21.0}] $top_shifter_y h
        place tapinv $x_turned $bottom_shifter_y 180
        place tapinv [expr {$x - 1.0}] $bottom_shifter_y v
    }

    # RING
    link 1 2 top
    link 2 3 top
    link 3 2 bottom
    link 2 1 bottom
    crossings
    foreach column {1 2 3} {
        tap $column top
        tap $column bottom
    }

    # GUARD RINGS
    # One tap ring around both ring rows and one around each shifter row, all on VSS.
    set ring_x1 -0.4
    set ring_x2 [expr {5 * $pitch + 0.4}]
    tap_ring $ring_x1 [expr {$centre - $stage_height - 0.4}] $ring_x2 [expr {$stage_height + 0.4}]
    # The shifter rings keep 1.4 um from the 3.3 V well taps (diff/tap.20).
    set margin 1.4
    tap_ring [expr {$pitch - $margin}] [expr {$top_shifter_y - $margin}] [expr {4 * $pitch + $margin}] [expr {$top_shifter_y + $shifter_height + $margin}] mvpsubdiff
    tap_ring [expr {$pitch - $margin}] [expr {$bottom_shifter_y - $shifter_height - $margin}] [expr {4 * $pitch + $margin}] [expr {$bottom_shifter_y + $margin}] mvpsubdiff

    # VSS
    # The shared centre rail and the shifter rails reach their rings on metal 1, and
    # the rings are strapped together in every column.
    rect metal1 [expr {$ring_x1 - 0.1}] 0 0 $centre
    rect metal1 [expr {$pitch - $margin - 0.1}] $top_shifter_y $pitch [expr {$top_shifter_y + 0.8}]
    rect metal1 [expr {$pitch - $margin - 0.1}] [expr {$bottom_shifter_y - 0.8}] $pitch $bottom_shifter_y
    foreach column {1 2 3} {
        set x [expr {$column * $pitch + 2.0}]
        rect metal1 $x [expr {$stage_height + 0.5}] [expr {$x + 1.0}] [expr {$top_shifter_y - $margin - 0.1}]
        rect metal1 $x [expr {$bottom_shifter_y + $margin + 0.1}] [expr {$x + 1.0}] [expr {$centre - $stage_height - 0.5}]
    }
    port_label VSS metal1 [expr {$ring_x1 - 0.55}] 0 [expr {$ring_x1 - 0.05}] $centre

    # SPINES
    # Supplies and bias lines of the two halves meet on metal 3 spines left of the
    # rings. Lines leave the cells on metal 2 and cross the rings there.
    foreach {name x} {en_b -2.0 ntail -3.0 ptail -4.0 VDD -5.2 VDDH -6.6} {
        set spine($name) $x
    }
    foreach name {en_b ntail ptail} {
        set y [dict get $::bias_line_y $name]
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
        rect metal2 $spine(VDD) [expr {$level - 0.15}] $pitch [expr {$level + 0.15}]
        via_at via2 $spine(VDD) $level
    }
    port_label VDD metal3 [expr {$spine(VDD) - 0.3}] [expr {$centre - $vdd_line}] [expr {$spine(VDD) + 0.3}] $vdd_line
    foreach level [list $vddh_rail [expr {$centre - $vddh_rail}]] {
        via_at via1 [expr {$pitch + 0.4}] $level
        rect metal2 $spine(VDDH) [expr {$level - 0.2}] [expr {$pitch + 0.4}] [expr {$level + 0.2}]
        via_at via2 $spine(VDDH) $level
    }
    port_label VDDH metal3 [expr {$spine(VDDH) - 0.3}] [expr {$centre - $vddh_rail}] [expr {$spine(VDDH) + 0.3}] $vddh_rail

    # SIGNAL PORTS
    # Labelled on the pads themselves. Stage k of the upper row sits in column k+1,
    # stage k of the lower row in column 6-k.
    foreach {stage column row} {0 1 top 1 2 top 2 3 top 3 3 bottom 4 2 bottom 5 1 bottom} {
        foreach {name x} [list P $::shifter_outp_x Pb $::shifter_outn_x] {
            set xp [expr {$column * $pitch + $x}]
            set yp [expr {$top_shifter_y + $shifter_out_y}]
            if {$row eq "bottom"} {
                lassign [turned $column $xp $yp] xp yp
            }
            pad_label $name$stage $xp $yp
        }
    }
    # Stage 0 takes the kick, the other stages tie kickn to the centre rail.
    lassign $::kickn_xy xk yk
    pad_label kick [expr {$pitch + $xk}] $yk
    # The tie steps out to x 18.5 before it drops, clear of the link tracks and the
    # crossings' side steps.
    foreach {column row} {2 top 3 top 1 bottom 2 bottom 3 bottom} {
        set x [expr {$column * $pitch + $xk}]
        set xt [expr {$column * $pitch + 18.5}]
        set y $yk
        if {$row eq "bottom"} {
            lassign [turned $column $x $y] x y
            set xt [lindex [turned $column $xt 0] 0]
        }
        route [list $x $y $xt $y $xt 0.4]
        via_at via2 $xt 0.4
        via_at via1 $xt 0.4
    }

    # ring_clk and tap1 come from the inverters on the n taps of stages 0 and 1.
    lassign $::inverter_out_xy xo yo
    pad_label ring_clk [expr {$pitch + 21.0 - $xo}] [expr {$top_shifter_y + $yo}]
    pad_label tap1 [expr {2 * $pitch + 21.0 - $xo}] [expr {$top_shifter_y + $yo}]
}

draw_stage
draw_stage_dummy
draw_lvlshift
draw_tapinv
draw_phasegen
units microns
select top cell
puts "phasegen bounding box (um): [box values]"
writeall force
gds write phasegen.gds
quit -noprompt
