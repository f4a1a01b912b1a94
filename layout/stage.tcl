namespace eval stage {
    variable cells
    array set cells {}
    variable devices
    array set devices {}

    # DEVICE SIZES
    # Total width, length and finger count of each device. W and L are the
    # schematic's (dcvsl, tapbuf, tapinv). The finger count is the layout's: the
    # tail is kept short so that the link tracks under the switching core stay
    # close to the centre line, and LVS compares the total width.
    variable sizes {
        tail       {12   0.5  6}
        head       {24   0.3  8}
        pair       {3    0.15 2}
        load       {2    0.15 1}
        kick       {0.42 0.15 1}
        clamp_nmos {0.42 0.15 1}
        clamp_pmos {0.42 0.2  1}
        enablen    {0.42 0.15 1}
        enablep    {0.42 0.2  1}
        firstn     {0.84 0.15 1}
        firstp     {1.68 0.2  1}
        secondn    {1.26 0.15 1}
        secondp    {2.52 0.2  1}
        tapinv_n   {0.42 0.15 1}
        tapinv_p   {0.84 0.2  1}
    }

    # FLOORPLAN
    # Heights from the centre-line edge of the cell. The p and n link tracks run
    # under the switching core between VSS shields, which the assembly draws.
    # The core's two buses run between its n and p rows with the enable line
    # between them.
    variable rail 0.8
    variable track_p 1.35
    variable track_n 2.65
    variable shields {0.7 2.0 3.3}
    variable row_n 3.45        ;# lower edge of every nmos diffusion
    variable margin 1.1        ;# cell edge to the tail and the header
    variable slot_pitch 1.5    ;# one column of small devices
}

# HELPERS

proc stage::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stage::via1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via1 with its landing turned upright, for device strips and narrow straps
proc stage::via1_tall {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stage::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc stage::via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stage::mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Poly contact with its li landing and metal1, centred at (x, y)
proc stage::polycontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

proc stage::port_label {name layer} {
    label $name c $layer
    port make
}

# Metal3 pad over a via2 on metal2, labelled as a port
proc stage::pad {name x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
    port_label $name metal3
}

proc stage::size {device} {
    variable sizes
    lassign [dict get $sizes $device] width length fingers
    return [list w [expr {double($width) / $fingers}] l $length nf $fingers]
}

# Width of a PCell's diffusion, generating the PCell once
proc stage::footprint {type key} {
    variable cells
    set params [size $key]
    set cell_key "$type $params"
    if {![info exists cells($cell_key)] || [cellname list exists [lindex $cells($cell_key) 0]] == 0} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type probe {*}$params guard 0 topc 0 botc 0
        units microns
        lassign [box values] bx1 by1 bx2 by2
        # A pmos PCell carries its own well, 0.18 um beyond the diffusion.
        set well [expr {[string match pfet* $type] ? 0.36 : 0.0}]
        set cells($cell_key) [list [instance list celldef probe] [expr {$bx2 - $bx1 - $well}]]
        select cell probe
        delete
    }
    return [lindex $cells($cell_key) 1]
}

# Place a kit PCell without gate contacts so that its diffusion's lower left
# corner is at (x, y), and remember its geometry under its name: diffusion
# edges, source/drain strip centres and gate centres. Each parameter set is
# generated once and shared by all cells.
proc stage::device {name type key x y} {
    variable cells
    variable devices
    set params [size $key]
    set width [footprint $type $key]
    set def [lindex $cells($type\ $params) 0]
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    box values 0 0 0 0
    getcell $def child 0 0 parent [expr {$x + $width / 2.0}]um [expr {$y + $w / 2.0}]um
    identify $name
    set pitch [expr {($width - 0.29) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + 0.145 + $i * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + 0.145 + ($i + 0.5) * $pitch}]
    }
    set devices($name) [dict create x1 $x x2 [expr {$x + $width}] y1 $y y2 [expr {$y + $w}] \
        l $l nf $nf strips $strips gates $gates alternate [expr {$nf > 1 && $l < 0.26}]]
    return $devices($name)
}

proc stage::get {name key} {
    variable devices
    return [dict get $devices($name) $key]
}

proc stage::strip {name index} {
    return [lindex [get $name strips] $index]
}

# Metal1 on a source/drain strip, from the diffusion out to height y
proc stage::extend {name index y} {
    set x [strip $name $index]
    set y1 [get $name y1]
    set y2 [get $name y2]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y2)}]
}

# Gate bar below or above the fingers with one contact beyond the left or right
# end. Returns the contact's centre.
proc stage::gate {name side end} {
    set l [get $name l]
    set gates [get $name gates]
    set x1 [get $name x1]
    set x2 [get $name x2]
    if {$side eq "bottom"} {
        set yc [expr {[get $name y1] - 0.28}]
    } else {
        set yc [expr {[get $name y2] + 0.28}]
    }
    set xc [expr {$end eq "left" ? $x1 - 0.3 : $x2 + 0.3}]
    set left [expr {min([lindex $gates 0] - $l / 2.0, $xc - 0.165)}]
    set right [expr {max([lindex $gates end] + $l / 2.0, $xc + 0.165)}]
    rect poly $left [expr {$yc - 0.165}] $right [expr {$yc + 0.165}]
    polycontact $xc $yc
    return [list $xc $yc]
}

# The PCell puts the gate contacts of a short multi-finger device at alternate
# ends. Bars over both rows of contacts and a riser beyond the left end join
# them. Returns the riser's x.
proc stage::gate_alternate {name} {
    set x1 [get $name x1]
    set y1 [get $name y1]
    set y2 [get $name y2]
    set gates [get $name gates]
    set xr [expr {$x1 - 0.35}]
    set bottom_end $xr
    set top_end $xr
    foreach xg $gates index [lsearch -all $gates *] {
        if {$index % 2 == 0} {
            set bottom_end [expr {$xg + 0.145}]
        } else {
            set top_end [expr {$xg + 0.145}]
        }
    }
    rect metal1 [expr {$xr - 0.115}] [expr {$y1 - 0.39}] $bottom_end [expr {$y1 - 0.16}]
    rect metal1 [expr {$xr - 0.115}] [expr {$y2 + 0.16}] $top_end [expr {$y2 + 0.39}]
    rect metal1 [expr {$xr - 0.115}] [expr {$y1 - 0.39}] [expr {$xr + 0.115}] [expr {$y2 + 0.39}]
    return $xr
}

# Start from an empty cell, because load reads back a copy saved earlier.
proc stage::fresh {name} {
    load $name -silent
    box values -100um -100um 100um 100um
    select area
    delete
}

# STAGE

proc stage::draw {name dummy} {
    variable rail
    variable track_p
    variable track_n
    variable row_n
    variable margin
    variable slot_pitch
    variable devices
    array unset devices
    fresh $name

    # ROWS
    # The tail and the header share the column at the input side. The pair
    # follows, then one column per small device, the first stage of each tap
    # buffer last, then the enable inverter and the buffers' second stages.
    device Mtail nfet_01v8 tail $margin $row_n
    set x_pair [expr {max([get Mtail x2], $margin + [footprint pfet_01v8 head]) + 0.97}]

    device Mpairp nfet_01v8 pair $x_pair $row_n
    set x_b [expr {[get Mpairp x2] + 0.7}]
    device Mpairn nfet_01v8 pair $x_b $row_n
    set top_n [expr {$row_n + [dict get [size pair] w]}]

    # mid channel
    set mid_p [expr {$row_n + 0.55}]
    set mid_n [expr {$top_n - 0.35}]
    set bus_p [expr {$top_n + 0.7}]
    set bus_en [expr {$bus_p + 0.6}]
    set bus_n [expr {$bus_en + 0.6}]
    set row_p [expr {$bus_n + 0.7}]

    # loads over the pair drains
    set drain_a [strip Mpairp 1]
    set drain_b [strip Mpairn 1]
    set load_pitch [expr {[footprint pfet_01v8 load] - 0.29}]
    device Mloadn pfet_01v8 load [expr {$drain_a - 0.145 - $load_pitch}] $row_p
    device Mloadp pfet_01v8 load [expr {$drain_b - 0.145}] $row_p
    set top_p [expr {$row_p + [dict get [size load] w]}]

    device Mhead pfet_01v8 head $margin $row_p
    set top_head [get Mhead y2]

    # small devices, one slot each, drains on the right-hand strip
    set x [expr {max([get Mpairn x2], [get Mloadp x2]) + 0.75}]
    foreach {nmos nkey pmos pkey} {
        Mclampp clamp_nmos Mmatchp clamp_pmos
        Mmatchn clamp_nmos Mclampn clamp_pmos
        Mkickp  kick       {}      {}
        Mkickn  kick       {}      {}
        Mfirstn_p firstn   Mfirstp_p firstp
        Mfirstn_n firstn   Mfirstp_n firstp
    } {
        device $nmos nfet_01v8 $nkey $x $row_n
        if {$pmos ne ""} {
            device $pmos pfet_01v8 $pkey $x $row_p
        }
        set x [expr {$x + $slot_pitch}]
    }
    set x_out_p [expr {$x - 0.05}]
    set x_out_n [expr {$x_out_p + ([get Mpairn x1] - [get Mpairp x1])}]
    set x [expr {$x_out_n + 0.85}]
    foreach {nmos nkey pmos pkey} {
        Menn enablen Menp enablep
        Msecondn_p secondn Msecondp_p secondp
        Msecondn_n secondn Msecondp_n secondp
    } {
        device $nmos nfet_01v8 $nkey $x $row_n
        device $pmos pfet_01v8 $pkey $x $row_p
        set x [expr {$x + $slot_pitch}]
    }
    set width [expr {[get Msecondp_n x2] + 0.45}]

    # TOP LINES
    set top_bar [expr {max($top_head, $top_p) + 0.28}]
    set strap_top [expr {$top_bar + 0.6}]
    set line_ptail [expr {$strap_top + 0.5}]
    set line_ntail [expr {$line_ptail + 0.5}]
    set line_en_b [expr {$line_ntail + 0.5}]
    set height [expr {$line_en_b + 1.1}]
    set vdd_y [expr {$height - 0.4}]

    # FRAME
    rect metal1 0 0 $width $rail
    rect psubdiff 0.15 0.15 [expr {$width - 0.15}] 0.65
    rect li 0.2 0.235 [expr {$width - 0.2}] 0.565
    rect psc 0.3 0.315 [expr {$width - 0.3}] 0.485
    rect viali 0.3 0.315 [expr {$width - 0.3}] 0.485
    rect nwell 0 [expr {$row_p - 0.4}] $width $height
    rect metal1 0 [expr {$height - 0.8}] $width $height
    rect nsubdiff 0.2 [expr {$height - 0.7}] [expr {$width - 0.2}] [expr {$height - 0.2}]
    rect li 0.2 [expr {$height - 0.615}] [expr {$width - 0.2}] [expr {$height - 0.285}]
    rect nsc 0.3 [expr {$height - 0.535}] [expr {$width - 0.3}] [expr {$height - 0.365}]
    rect viali 0.3 [expr {$height - 0.535}] [expr {$width - 0.3}] [expr {$height - 0.365}]
    foreach y [list $line_ptail $line_ntail $line_en_b] {
        rect metal2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    if {$dummy} {
        tie_off $height
        box values 0.5um 0.1um [expr {$width - 0.5}]um 0.7um
        port_label VSS metal1
        box values 0.5um [expr {$height - 0.7}]um [expr {$width - 0.5}]um [expr {$height - 0.1}]um
        port_label VDD metal1
        variable geometry
        set geometry [dict create width $width height $height]
        return
    }

    # TAIL
    # Sources to the rail, drains to the source strap across the pair.
    lassign [gate Mtail bottom left] xc yc
    rect metal1 [expr {$xc - 0.115}] $yc [expr {$xc + 0.115}] $line_ntail
    via1_tall $xc $line_ntail
    set source_y [expr {$row_n + 0.35}]
    foreach xs [get Mtail strips] index [lsearch -all [get Mtail strips] *] {
        if {$index % 2 == 0} {
            extend Mtail $index 0.4
        } else {
            via1_tall $xs $source_y
        }
    }
    foreach name {Mpairp Mpairn} {
        foreach xs [get $name strips] index [lsearch -all [get $name strips] *] {
            if {$index % 2 == 0} {
                via1_tall $xs $source_y
            }
        }
    }
    rect metal2 [expr {[strip Mtail 1] - 0.13}] [expr {$source_y - 0.15}] \
        [expr {[strip Mpairn end] + 0.13}] [expr {$source_y + 0.15}]

    # PAIR
    set gate_a [gate_alternate Mpairp]
    set gate_b [gate_alternate Mpairn]
    set drain_y [expr {$top_n - 0.35}]
    via1_tall $drain_a $drain_y
    rect metal2 [expr {$drain_a - 0.13}] $drain_y [expr {$drain_a + 0.13}] [expr {$bus_n + 0.15}]
    via1_tall $drain_b $drain_y
    rect metal2 [expr {$drain_b - 0.13}] $drain_y [expr {$drain_b + 0.13}] [expr {$bus_p + 0.15}]

    # inputs, dropped from their tracks onto the gate risers
    set bottom_pad [expr {$row_n - 0.39}]
    foreach {xg track} [list $gate_a $track_p $gate_b $track_n] {
        rect metal1 [expr {$xg - 0.115}] [expr {$track - 0.13}] [expr {$xg + 0.115}] $bottom_pad
        via1 $xg $track
        via2 $xg $track
        rect metal3 [expr {$xg - 0.2}] [expr {$track - 0.2}] [expr {$xg + 0.2}] [expr {$track + 0.2}]
    }

    # LOADS
    # Drains down to their buses, sources up to the top node strap, gates
    # crossed: Mloadn's contact beyond its right end goes to outp, Mloadp's
    # beyond its left end to outn.
    extend Mloadn 1 $bus_n
    via1_tall [strip Mloadn 1] $bus_n
    extend Mloadp 0 $bus_p
    via1_tall [strip Mloadp 0] $bus_p
    lassign [gate Mloadn bottom right] xc yc
    rect metal1 [expr {$xc - 0.115}] [expr {$bus_p - 0.13}] [expr {$xc + 0.115}] $yc
    via1 $xc $bus_p
    set bus_p_start [expr {$xc - 0.16}]
    lassign [gate Mloadp bottom left] xc yc
    rect metal1 [expr {$xc - 0.115}] [expr {$bus_n - 0.13}] [expr {$xc + 0.115}] $yc
    via1 $xc $bus_n
    extend Mloadn 0 $strap_top
    via1_tall [strip Mloadn 0] $strap_top
    extend Mloadp 1 $strap_top
    via1_tall [strip Mloadp 1] $strap_top

    # HEADER
    # Drains to the top node strap, sources to VDD.
    lassign [gate Mhead top right] xc yc
    rect metal1 [expr {$xc - 0.115}] $yc [expr {$xc + 0.115}] $line_ptail
    via1_tall $xc $line_ptail
    foreach xs [get Mhead strips] index [lsearch -all [get Mhead strips] *] {
        if {$index % 2 == 0} {
            extend Mhead $index $vdd_y
        } else {
            extend Mhead $index $strap_top
            via1_tall $xs $strap_top
        }
    }
    rect metal2 [expr {[strip Mhead 1] - 0.13}] [expr {$strap_top - 0.15}] \
        [expr {[strip Mloadp 1] + 0.13}] [expr {$strap_top + 0.15}]

    # SMALL DEVICES
    # Every source to its rail, every drain to its bus.
    foreach name {Mclampp Mmatchn Mkickp Mkickn Mfirstn_p Mfirstn_n Menn Msecondn_p Msecondn_n} {
        extend $name 0 0.4
    }
    foreach name {Mmatchp Mclampn Mfirstp_p Mfirstp_n Menp Msecondp_p Msecondp_n} {
        extend $name 0 $vdd_y
    }
    foreach {name bus} [list Mclampp $bus_p Mkickp $bus_p Mmatchn $bus_n Mkickn $bus_n] {
        extend $name 1 $bus
        via1_tall [strip $name 1] $bus
    }
    foreach {name bus} [list Mmatchp $bus_p Mclampn $bus_n] {
        extend $name 1 $bus
        via1_tall [strip $name 1] $bus
    }

    # gates tied to VSS
    foreach name {Mmatchn Mkickp} {
        lassign [gate $name bottom left] xc yc
        rect metal1 [expr {$xc - 0.115}] 0.4 [expr {$xc + 0.115}] $yc
    }

    # clamps: en_b from the top line, en from the enable inverter
    lassign [gate Mclampp top left] xc yc
    rect metal1 [expr {$xc - 0.115}] $yc [expr {$xc + 0.115}] $line_en_b
    via1_tall $xc $line_en_b
    lassign [gate Mmatchp top right] xc yc
    rect metal1 [expr {$xc - 0.115}] $yc [expr {$xc + 0.115}] $vdd_y
    lassign [gate Mclampn bottom left] xc yc
    rect metal1 [expr {$xc - 0.115}] [expr {$bus_en - 0.13}] [expr {$xc + 0.115}] $yc
    via1 $xc $bus_en
    set bus_en_start [expr {[get Mloadn x2] + 0.6}]

    # kick gate, brought out on a pad above the core
    set kick_y [expr {$strap_top}]
    lassign [gate Mkickn top left] xc yc
    rect metal1 [expr {$xc - 0.115}] $yc [expr {$xc + 0.115}] $kick_y
    via1 $xc $kick_y
    if {!$dummy} {
        pad kickn $xc $kick_y
    } else {
        via2 $xc $kick_y
    }
    set kick_xy [list $xc $kick_y]

    # inverters: nmos gate bar on top joined in poly to the pmos gate
    foreach {nmos pmos input output} [list \
            Mfirstn_p Mfirstp_p $bus_p $mid_p \
            Mfirstn_n Mfirstp_n $bus_n $mid_n \
            Menn Menp {} $bus_en \
            Msecondn_p Msecondp_p $mid_p bufp \
            Msecondn_n Msecondp_n $mid_n bufn] {
        set xg [lindex [get $nmos gates] 0]
        rect poly [expr {$xg - 0.1}] [expr {[get $nmos y2] + 0.1}] [expr {$xg + 0.1}] [expr {[get $pmos y1] - 0.1}]
        set xd [expr {([strip $nmos 1] + [strip $pmos 1]) / 2.0}]
        rect metal1 [expr {$xd - 0.14}] [get $nmos y2] [expr {$xd + 0.14}] [get $pmos y1]
        extend $nmos 1 [get $nmos y2]
        extend $pmos 1 [get $pmos y1]
        if {$input ne ""} {
            lassign [gate $nmos top left] xc yc
            rect metal1 [expr {$xc - 0.115}] [expr {min($yc, $input) - 0.13}] [expr {$xc + 0.115}] [expr {max($yc, $input) + 0.13}]
            via1 $xc $input
        } else {
            lassign [gate $pmos top left] xc yc
            rect metal1 [expr {$xc - 0.115}] $yc [expr {$xc + 0.115}] $line_en_b
            via1_tall $xc $line_en_b
        }
        if {$output eq "bufp" || $output eq "bufn"} {
            set yb [expr {$top_p + 0.5}]
            extend $pmos 1 $yb
            via1 [strip $pmos 1] $yb
            if {!$dummy} {
                pad $output [strip $pmos 1] $yb
            }
        } else {
            via1 $xd $output
        }
        set reach($output) $xd
    }

    # BUSES
    rect metal2 $bus_p_start [expr {$bus_p - 0.15}] [expr {$x_out_p + 0.2}] [expr {$bus_p + 0.15}]
    rect metal2 [expr {$drain_a - 0.13}] [expr {$bus_n - 0.15}] [expr {$x_out_n + 0.2}] [expr {$bus_n + 0.15}]
    rect metal2 $bus_en_start [expr {$bus_en - 0.15}] [expr {$reach($bus_en) + 0.16}] [expr {$bus_en + 0.15}]
    # mid lines end on the second stages' gate contacts
    foreach {line nmos} [list $mid_p Msecondn_p $mid_n Msecondn_n] {
        rect metal2 [expr {$reach($line) - 0.16}] [expr {$line - 0.15}] [expr {[get $nmos x1] - 0.14}] [expr {$line + 0.15}]
    }

    # OUTPUTS
    # Each bus drops on metal 4 to its link track beside the core.
    foreach {xo bus track name} [list $x_out_p $bus_p $track_p outp $x_out_n $bus_n $track_n outn] {
        via2 $xo $bus
        via3 $xo $bus
        rect metal3 [expr {$xo - 0.25}] [expr {$bus - 0.25}] [expr {$xo + 0.25}] [expr {$bus + 0.25}]
        rect metal4 [expr {$xo - 0.15}] [expr {$track - 0.15}] [expr {$xo + 0.15}] [expr {$bus + 0.15}]
        via3 $xo $track
        rect metal3 [expr {$xo - 0.3}] [expr {$track - 0.2}] [expr {$xo + 0.3}] [expr {$track + 0.2}]
        box values [expr {$xo - 0.3}]um [expr {$track - 0.15}]um [expr {$xo + 0.3}]um [expr {$track + 0.15}]um
        if {!$dummy} {
            port_label $name metal3
        }
    }
    foreach {xg track name} [list $gate_a $track_p inp $gate_b $track_n inn] {
        box values [expr {$xg - 0.2}]um [expr {$track - 0.2}]um [expr {$xg + 0.2}]um [expr {$track + 0.2}]um
        if {!$dummy} {
            port_label $name metal3
        }
    }

    # PORTS
    box values 0.5um 0.1um [expr {$width - 0.5}]um 0.7um
    port_label VSS metal1
    box values 0.5um [expr {$height - 0.7}]um [expr {$width - 0.5}]um [expr {$height - 0.1}]um
    port_label VDD metal1
    foreach {name y} [list ntail $line_ntail ptail $line_ptail en_b $line_en_b] {
        box values 0.5um [expr {$y - 0.1}]um [expr {$width - 0.5}]um [expr {$y + 0.1}]um
        port_label $name metal2
    }

    variable geometry
    set geometry [dict create width $width height $height \
        inp [list $gate_a $track_p] inn [list $gate_b $track_n] \
        outp [list $x_out_p $track_p] outn [list $x_out_n $track_n] \
        kickn $kick_xy bufp [list [strip Msecondp_p 1] [expr {$top_p + 0.5}]] \
        bufn [list [strip Msecondp_n 1] [expr {$top_p + 0.5}]] \
        ntail $line_ntail ptail $line_ptail en_b $line_en_b]
    return
}

# Every terminal of every device to its rail
proc stage::tie_off {height} {
    variable devices
    set vdd_y [expr {$height - 0.4}]
    foreach name [array names devices] {
        set nmos [expr {[get $name y1] < [get Mloadn y1]}]
        if {[get $name alternate]} {
            set xr [gate_alternate $name]
            rect metal1 [expr {$xr - 0.115}] 0.4 [expr {$xr + 0.115}] [get $name y1]
        } elseif {$nmos} {
            lassign [gate $name bottom left] xc yc
            rect metal1 [expr {$xc - 0.115}] 0.4 [expr {$xc + 0.115}] $yc
        } else {
            lassign [gate $name top [expr {$name eq "Mhead" ? "right" : "left"}]] xc yc
            rect metal1 [expr {$xc - 0.115}] $yc [expr {$xc + 0.115}] $vdd_y
        }
        foreach xs [get $name strips] index [lsearch -all [get $name strips] *] {
            extend $name $index [expr {$nmos ? 0.4 : $vdd_y}]
        }
    }
}


# CELLS

proc draw_stage {} {
    stage::draw stage 0
}

# The dummy stage holds the same devices with every terminal tied to its rail.
proc draw_stage_dummy {} {
    stage::draw stage_dummy 1
}

# One tap inverter, drawn in the frame of the shifter that it sits in, at the
# shifter's free lower left corner. Its input ends the buffered tap's run along
# the shifter's input track (4.8, 4.075), so the tap wire is shared.
proc draw_tapinv {} {
    stage::fresh tapinv
    set gate 3.0
    stage::mos Mn nfet_01v8 $gate 3.4 0 {*}[stage::size tapinv_n] topc 0 botc 0
    stage::mos Mp pfet_01v8 $gate 5.0 0 {*}[stage::size tapinv_p] topc 0 botc 0

    # gate
    stage::rect poly 2.9 3.7 3.1 4.5
    stage::rect poly 2.435 3.91 3.1 4.24
    stage::polycontact 2.6 4.075
    stage::via1 2.6 4.075
    stage::rect metal2 2.44 3.945 4.985 4.205
    stage::pad in 4.8 4.075

    # output
    stage::rect metal1 3.13 3.3 3.33 5.0
    stage::via1 3.23 3.4
    stage::pad out 3.23 3.4

    # VSS
    stage::rect metal1 2.665 0.4 2.895 3.4

    # VDD, well and well tap
    stage::rect nwell 1.4 4.3 3.8 6.5
    stage::rect nsubdiff 1.7 5.75 3.0 6.15
    stage::rect li 1.8 5.78 2.9 6.12
    stage::rect nsc 1.85 5.865 2.85 6.035
    stage::rect viali 1.85 5.865 2.85 6.035
    stage::rect metal1 1.7 5.75 3.0 6.15
    stage::rect metal1 2.64 5.0 2.87 6.15
    stage::via1_tall 2.0 5.95
    stage::rect metal2 1.87 5.79 2.13 15.3

    box values 2.665um 0.5um 2.895um 1.0um
    stage::port_label VSS metal1
    box values 1.87um 14.0um 2.13um 14.5um
    stage::port_label VDD metal2
    return
}

# PCell placed by its origin, for the tap inverter
proc stage::mos {name device x y orient args} {
    variable cells
    set key "$device $args"
    if {![info exists cells($key)] || [cellname list exists [lindex $cells($key) 0]] == 0} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args guard 0
        set cells($key) [list [instance list celldef $name]]
        select cell $name
        delete
    }
    box values 0 0 0 0
    getcell [lindex $cells($key) 0] $orient child 0 0 parent ${x}um ${y}um
    identify $name
}
