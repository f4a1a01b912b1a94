namespace eval stage {
    variable axis 10.5    ;# mirror axis of the two halves
    variable height 22.2
    variable y0 7.775     ;# centre of the inp pad
    variable well 10.95   ;# lower edge of the n-well
    variable cells
    array set cells {}

    # DEVICE SIZES
    # Total width, length and finger count, as in the schematic (dcvsl, tapbuf, tapinv).
    variable sizes {
        tail       {12   0.5  2}
        head       {24   0.3  4}
        pair       {3    0.15 2}
        load       {2    0.15 1}
        kick       {0.42 0.15 1}
        clamp_nmos {0.42 0.15 1}
        clamp_pmos {0.42 0.2  1}
        enablen    {0.42 0.15 1}
        enablep    {0.42 0.2  1}
        firstn     {0.42 0.15 1}
        firstp     {0.84 0.2  1}
        secondn    {0.84 0.15 1}
        secondp    {1.68 0.2  1}
        tapinv_n   {0.42 0.15 1}
        tapinv_p   {0.84 0.2  1}
    }
}

# PCell parameters of one entry of the size table
proc stage::size {device} {
    variable sizes
    lassign [dict get $sizes $device] width length fingers
    return [list w [expr {double($width) / $fingers}] l $length nf $fingers]
}

# HELPERS

proc stage::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stage::mirror {x} {
    variable axis
    return [expr {2 * $axis - $x}]
}

# A rectangle on the outp half and its mirror image on the outn half
proc stage::both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

proc stage::via1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via1 with its landing turned upright, for narrow vertical straps
proc stage::via1_tall {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stage::mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Poly contact with its li landing, centred at (x, y)
proc stage::polycontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc stage::port_label {name layer} {
    label $name c $layer
    port make
}

# Metal3 pad over its via2. The metal2 landing may be stretched to (x2, y2)
# to reach a via1 next to the pad.
proc stage::pad {name x y {x2 ""} {y2 ""}} {
    if {$x2 eq ""} {set x2 $x}
    if {$y2 eq ""} {set y2 $y}
    rect metal2 [expr {min($x, $x2) - 0.185}] [expr {min($y, $y2) - 0.14}] \
        [expr {max($x, $x2) + 0.185}] [expr {max($y, $y2) + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    port_label $name metal3
}

# Place a kit PCell with its origin at (x, y). Each parameter set is
# generated once and shared by both cells.
proc stage::mos {name device x y orient args} {
    variable cells
    set key "$device $args"
    if {![info exists cells($key)] || [cellname list exists $cells($key)] == 0} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args guard 0
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box values 0 0 0 0
    getcell $cells($key) $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# A device on the outp half and its mirror image on the outn half
proc stage::mos_pair {name_left name_right device x y args} {
    mos $name_left $device $x $y 0 {*}$args
    mos $name_right $device [mirror $x] $y h {*}$args
}

# Start from an empty cell, because load reads back a copy saved earlier.
proc stage::fresh {name} {
    load $name -silent
    box values -100um -100um 100um 100um
    select area
    delete
}

# FRAME

proc stage::frame {} {
    variable height
    variable well
    set top $height

    # VSS rail and substrate taps
    rect metal1 0 0 20 0.8
    rect psubdiff 0 0.15 20 0.65
    rect li 0.15 0.235 19.85 0.565
    rect psc 0.3 0.315 19.7 0.485
    rect viali 0.3 0.315 19.7 0.485

    # VDD rail, well taps and well
    rect nwell 0 $well 20 $top
    rect metal1 0 [expr {$top - 0.8}] 20 $top
    rect nsubdiff 0.2 [expr {$top - 0.7}] 19.8 [expr {$top - 0.2}]
    rect li 0.2 [expr {$top - 0.615}] 19.8 [expr {$top - 0.285}]
    rect nsc 0.3 [expr {$top - 0.535}] 19.7 [expr {$top - 0.365}]
    rect viali 0.3 [expr {$top - 0.535}] 19.7 [expr {$top - 0.365}]

    # bias and enable lines
    rect metal2 0 1.03 20 1.33                                    ;# ntail
    rect metal2 0 6.45 20 6.75                                    ;# en_b
    rect metal2 0 [expr {$top - 1.24}] 20 [expr {$top - 0.94}]    ;# ptail
}

proc stage::rail_ports {} {
    variable height
    box values 0.5um 0.1um 19.5um 0.7um
    port_label VSS metal1
    box values 0.5um [expr {$height - 0.7}]um 19.5um [expr {$height - 0.1}]um
    port_label VDD metal1
}

# DEVICES

# The pair sits on top of the tail and the loads under the header, so that
# each output runs straight up from its pair drain to its load drain. Poly
# joins and gate contacts that the PCells leave out are drawn here, because
# the dummy needs them too.
proc stage::stage_devices {} {
    variable axis
    mos Mtail nfet_01v8 $axis 4.3 0 {*}[size tail] topc 0
    mos Mhead pfet_01v8 $axis 17.97 0 {*}[size head] botc 0
    mos_pair Mpairn Mpairp nfet_01v8 9.695 9.8 {*}[size pair]
    mos_pair Mloadp Mloadn pfet_01v8 9.355 13.25 {*}[size load] topc 0 botc 0
    mos_pair Mkickp Mkickn nfet_01v8 8.43 10.185 {*}[size kick] topc 0
    mos_pair Mclampp Mmatchn nfet_01v8 7.43 10.185 {*}[size clamp_nmos] topc 0
    mos_pair Mmatchp Mclampn pfet_01v8 8.33 11.87 {*}[size clamp_pmos] botc 0
    mos Menn nfet_01v8 17.5 10.185 0 {*}[size enablen] topc 0
    mos Menp pfet_01v8 17.5 11.87 0 {*}[size enablep] botc 0

    # The PCell puts the pair's gate contacts at opposite ends. A poly bar
    # joins the fingers under the diffusion, and the top contact is left idle
    # with metal added for minimum area.
    both poly 9.29 8.61 10.01 8.93
    both metal1 9.79 10.71 10.2 10.94

    # load gates, crossed under the output risers
    rect poly 9.28 11.305 9.43 12.12
    rect poly 9.28 11.305 10.2 11.475
    polycontact 10.2 11.39
    rect poly [mirror 9.43] 11.845 [mirror 9.28] 12.12
    rect poly [mirror 10.2] 11.845 [mirror 9.28] 12.015
    polycontact [mirror 10.2] 11.93
}

proc stage::buffer_devices {} {
    mos_pair Mfirstn_p Mfirstn_n nfet_01v8 6.43 10.34 {*}[size firstn] topc 0 botc 0
    mos_pair Mfirstp_p Mfirstp_n pfet_01v8 6.43 11.72 {*}[size firstp] topc 0
    mos_pair Msecondn_p Msecondn_n nfet_01v8 5.2 10.13 {*}[size secondn] topc 0 botc 0
    mos_pair Msecondp_p Msecondp_n pfet_01v8 5.2 12.14 {*}[size secondp] topc 0
    both poly 6.355 10.55 6.505 11.0
    both poly 5.125 10.55 5.275 11.0
}

# WIRING

proc stage::stage_wiring {} {
    variable height
    set vdd [expr {$height - 0.4}]

    # tail
    rect metal1 9.3 0.4 9.735 1.9
    rect metal1 11.265 0.4 11.7 1.9
    via1 10.105 1.18
    via1 10.895 1.18

    # source node: tail drain, inner sources, then the outer sources on metal2
    rect metal1 10.385 7.4 10.615 9.1
    rect metal1 10.06 9.05 10.94 10.45
    foreach x {9.215 10.5 11.785} {via1_tall $x 10.24}
    rect metal2 9.085 10.1 11.915 10.38

    # inputs
    via1 9.455 8.775
    rect metal2 9.295 8.625 12.0 8.925
    rect metal1 11.475 7.645 11.615 8.89
    via1 11.545 7.775
    rect metal2 9.0 7.625 11.705 7.925

    # Output risers, from pair drain to load drain. Each steps aside from the
    # idle pair gate contact next to its drain.
    both metal1 9.5 10.3 9.81 10.55
    both metal1 9.5 10.3 9.65 12.3
    rect metal1 9.46 11.785 9.69 12.075
    mcon 9.575 11.93
    rect li 9.49 11.845 [mirror 10.2] 12.015
    rect metal1 [mirror 9.69] 11.245 [mirror 9.46] 11.535
    mcon [mirror 9.575] 11.39
    rect li 10.2 11.305 [mirror 9.49] 11.475

    # Output branches to the clamp, matching and kick devices and the tap
    # buffer input
    both metal1 6.285 10.69 9.65 10.93
    both metal1 6.285 10.69 6.575 11.275
    both metal1 8.095 10.5 8.325 10.69
    both metal1 7.535 10.5 7.765 10.69
    both metal1 8.46 10.9 8.69 11.5

    # top node
    rect metal1 9.02 14.39 11.98 14.65
    both metal1 9.02 14.2 9.25 14.65
    both metal1 9.795 14.39 10.025 14.85

    # header sources and gates
    both metal1 9.19 20.7 9.33 $vdd
    foreach x {9.32 10.5 11.68} {via1_tall $x 18.0}
    rect metal2 9.19 17.84 11.81 18.16
    rect metal1 9.47 [expr {$height - 1.205}] 11.53 [expr {$height - 0.975}]
    via1 10.205 [expr {$height - 1.09}]
    via1 10.795 [expr {$height - 1.09}]

    # kick, clamp and matching gates
    both metal1 8.715 0.4 8.855 10.55
    rect metal1 8.5 9.74 8.75 9.97
    rect metal1 7.36 6.47 7.5 9.97
    via1 7.43 6.6
    rect metal1 [mirror 7.5] 0.4 [mirror 7.36] 9.97
    rect metal1 [mirror 8.56] 9.37 [mirror 8.3] 9.97
    via1_tall [mirror 8.43] 9.53
    rect metal2 [mirror 8.56] 9.4 15.585 9.66

    # clamp sources and the VSS side of the first buffer stage
    both metal1 6.535 10.13 7.325 10.55
    both metal1 6.535 0.4 6.765 10.55

    # matching and clamp devices on VDD
    rect metal1 7.97 11.48 8.3 12.335
    both metal1 7.9 11.48 8.045 $vdd
    rect metal1 [mirror 8.475] 12.105 [mirror 8.335] 13.63
    via1_tall [mirror 8.45] 13.5

    # enable inverter
    rect metal1 17.37 9.54 17.63 9.97
    via1_tall 17.5 9.7
    via1_tall 17.5 12.22
    rect metal2 17.37 6.45 17.63 12.38
    rect metal1 17.07 0.4 17.21 10.55
    rect metal1 17.07 11.48 17.21 $vdd
    rect metal1 17.785 10.13 17.985 13.66
    via1_tall 17.885 13.5
    rect metal2 [mirror 8.58] 13.35 18.0 13.65
}

proc stage::buffer_wiring {} {
    variable height
    set vdd [expr {$height - 0.4}]

    # first stage supply and middle node
    both metal1 6.56 11.48 6.79 $vdd
    both metal1 5.7 10.13 6.325 10.55
    both metal1 5.7 10.13 5.93 12.32
    both metal1 5.7 12.0 6.3 12.32
    both metal1 5.055 11.045 5.93 11.275

    # second stage
    both metal1 5.305 0.4 5.535 10.55
    both metal1 5.33 11.48 5.56 $vdd
    both metal1 4.7 9.71 4.9 14.96
    via1_tall 4.8 14.6
    via1_tall [mirror 4.8] 14.6
}

proc stage::stage_ports {} {
    variable y0
    variable height
    pad inp 9.0 $y0
    pad inn 12.0 [expr {$y0 + 1}]
    pad outp 9.0 [expr {$y0 + 2}] 9.695
    via1 9.695 [expr {$y0 + 2}]
    pad outn 12.0 [expr {$y0 + 3}] 12.0 10.84
    via1 12.0 10.84
    pad kickn 15.4 9.53
    pad bufp 4.8 14.6
    pad bufn [stage::mirror 4.8] 14.6

    rail_ports
    box values 0.5um 1.08um 19.5um 1.28um
    port_label ntail metal2
    box values 0.5um 6.5um 19.5um 6.7um
    port_label en_b metal2
    box values 0.5um [expr {$height - 1.19}]um 19.5um [expr {$height - 0.99}]um
    port_label ptail metal2
}

# CELLS

proc draw_stage {} {
    stage::fresh stage
    stage::frame
    stage::stage_devices
    stage::buffer_devices
    stage::stage_wiring
    stage::buffer_wiring
    stage::stage_ports
    return
}

proc draw_stage_dummy {} {
    stage::fresh stage_dummy
    stage::frame
    stage::stage_devices

    # One metal1 plate per row ties every dummy terminal to its rail. The
    # load gates need their own li to metal1 contacts here.
    stage::mcon 10.2 11.39
    stage::mcon [stage::mirror 10.2] 11.93
    stage::rect metal1 2.0 0.4 19.5 10.94
    stage::rect metal1 2.0 11.22 19.5 [expr {$stage::height - 0.4}]
    stage::rail_ports
    return
}

# One tap inverter, drawn in the frame of the shifter that it sits in, at the
# shifter's free lower left corner. The input lands where the buffered tap
# reaches the shifter's inp track (4.8, 4.075), so the tap wire is shared.
proc draw_tapinv {} {
    stage::fresh tapinv
    set gate 3.0
    stage::mos Mn nfet_01v8 $gate 3.4 0 {*}[stage::size tapinv_n] topc 0 botc 0
    stage::mos Mp pfet_01v8 $gate 5.0 0 {*}[stage::size tapinv_p] topc 0 botc 0

    # gate
    stage::rect poly 2.9 3.7 3.1 4.5
    stage::rect poly 2.435 3.91 3.1 4.24
    stage::polycontact 2.6 4.075
    stage::mcon 2.6 4.075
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
