# OUTPUT STAGE WIDTHS
# The schematic's widths (um) of the devices that are still being balanced. Each
# device stays centred on its drawn position when its width changes.
namespace eval lvlshift {
    variable widths {
        Mmidp  1.5
        Moutpn 2.0
        Moutpp 3.6
        Moutnn 3.0
        Moutnp 1.5
    }
}

proc draw_lvlshift {} {
    load lvlshift -silent

    # Start from an empty cell, because load reads any lvlshift.mag left in the working folder.
    box -10um -10um 30um 40um
    select area
    delete

    # DEVICES
    # Each NMOS drops its bottom gate contact and each PMOS its top one. The PCell then centres
    # its bounding box, which puts the channel 0.155 um below (n) or 0.18 um above (p) the cell
    # origin, so the instance is placed again by its origin rather than by its corner.
    foreach {name device w l x y} {
        Minp    nfet_01v8       2.5  0.15   9.0   2.55
        Minn    nfet_01v8       2.5  0.15  12.0   2.55
        Mguardp nfet_g5v0d10v5 10.0  0.5    9.0  10.0
        Mguardn nfet_g5v0d10v5 10.0  0.5   12.0  10.0
        Mloadn  pfet_g5v0d10v5  1.5  0.5    9.0  18.25
        Mloadp  pfet_g5v0d10v5  1.5  0.5   12.0  18.25
        Moutpn  nfet_g5v0d10v5  2.0  0.5    5.0  12.9
        Moutpp  pfet_g5v0d10v5  3.6  0.5    5.0  16.7
        Mmidn   nfet_g5v0d10v5  0.55 0.5    7.0  13.625
        Mmidp   pfet_g5v0d10v5  1.5  0.5    7.0  15.65
        Moutnn  nfet_g5v0d10v5  3.0  0.5   15.0  11.8
        Moutnp  pfet_g5v0d10v5  1.5  0.5   15.0  15.05
        Mcutoff pfet_g5v0d10v5  2.0  0.5   17.0  17.6
        Massist pfet_g5v0d10v5  2.0  0.5   13.6  18.0
    } {
        if {[dict exists $lvlshift::widths $name]} {
            set w [dict get $lvlshift::widths $name]
        }
        if {[string match p* $device]} {
            set contacts {topc 0}
            set y [expr {$y - 0.18}]
        } else {
            set contacts {botc 0}
            set y [expr {$y + 0.155}]
        }
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 guard 0 {*}$contacts
        select cell $name
        set cell [instance list celldef $name]
        delete
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }
    select clear

    # RAILS, TAPS AND WELL
    set shapes {
        metal1   0     0      20     0.8
        psd      0.32  0.2    19.68  0.6
        locali   0     0.2    20     0.6
        psc      0.45  0.315  19.55  0.485
        viali    0.45  0.315  19.55  0.485
        metal1   0    19.3    20    20.1
        mvnsd    0.35 19.35   19.65 19.75
        locali   0    19.35   20    19.75
        mvnsc    0.5  19.465  19.5  19.635
        viali    0.5  19.465  19.5  19.635
        nwell    0    15.6    20    20.1
        nwell    0    14.35    8.0  15.6
        nwell   13.5  13.75   20    15.6
        metal2   0    15.1    20    15.45
    }

    # OUTP INVERTER
    lappend shapes {*}{
        metal1   4.77 14.06    5.23 14.695
        poly     4.75 14.2     5.25 14.5
        metal1   4.25 12.5     4.55 17.2
        metal1   5.28  0.5     5.51 12.0
        metal1   5.28 18.4     5.51 19.4
        via1     4.87 14.25    5.13 14.51
        via1     4.27 16.87    4.53 17.13
        metal2   4.24 16.8     5.35 17.2
        via2     4.86 16.86    5.14 17.14
        metal3   4.7  16.7     5.3  17.3
    }

    # MID INVERTER
    lappend shapes {*}{
        metal1   6.77 14.06    7.23 14.695
        poly     6.75 14.2     7.25 14.5
        metal1   6.25 12.65    6.55 15.6
        metal1   7.28  0.5     7.51 13.45
        metal1   7.28 15.85    7.51 19.4
        via1     6.87 14.25    7.13 14.51
    }

    # OUTN INVERTER
    lappend shapes {*}{
        metal1  14.77 13.46   15.23 14.095
        poly    14.75 13.6    15.25 13.95
        metal1  14.87 12.75   15.13 13.5
        metal1  15.45 11.5    15.75 17.2
        metal1  14.49  0.5    14.72 10.85
        metal1  14.49 15.7    14.72 19.4
        via1    15.47 16.87   15.73 17.13
        metal2  14.65 16.8    15.76 17.2
        via2    14.86 16.86   15.14 17.14
        metal3  14.7  16.7    15.3  17.3
    }

    # INVERTER GATE LINES
    # mid runs 1.1 um below the latch_n line to keep the coupling between the two small.
    lappend shapes {*}{
        via1     8.27 14.25    8.53 14.51
        metal2   4.84 14.22    8.56 14.54
        via1     6.27 12.83    6.53 13.09
        via1    14.87 12.83   15.13 13.09
        metal2   6.24 12.8    15.16 13.12
    }

    # LOAD GATE CROSSOVER
    # Crossing bars cannot be mirror images of each other, so both have one length and one layer
    # and differ only in height. The lower one sits 0.7 um above the VDD line to keep its extra
    # coupling to VDD small.
    lappend shapes {*}{
        via1     8.27 16.18    8.53 16.44
        via1    11.87 16.18   12.13 16.44
        metal2   8.24 16.15   12.16 16.47
        via1    12.47 16.68   12.73 16.94
        via1     8.87 16.68    9.13 16.94
        metal2   8.84 16.65   12.76 16.97
    }

    # LATCH_N RISE ASSIST
    # Massist sits against the latch_p line, which reaches its gate on a short stub.
    # Mcutoff, beside the outn inverter, takes outn on metal 1 and latch_n from the
    # lower crossover bar.
    lappend shapes {*}{
        metal1  12.75 16.565  13.83 16.795
        metal1  13.09 18.9    13.32 19.4
        metal1  15.45 16.165  17.23 16.395
        metal2  12.16 16.15   16.9  16.47
        metal2  16.3  16.15   16.9  16.92
        metal1  16.44 16.57   16.76 16.92
        via1    16.47 16.6    16.73 16.86
        metal1  13.83 17.7    14.16 18.02
        via1    13.87 17.73   14.13 17.99
        metal2  13.84 17.7    17.54 18.02
        metal1  17.23 17.7    17.56 18.02
        via1    17.27 17.73   17.53 17.99
    }

    foreach {layer x1 y1 x2 y2} $shapes {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    # LATCH, DRAWN FOR INP AND MIRRORED ABOUT X = 10.5
    foreach {layer x1 y1 x2 y2} {
        metal1   8.665  0.5    8.895  1.5
        metal1   9.105  1.3    9.68   3.8
        metal1   9.4    3.8    9.68   5.5
        metal1   8.84   3.945  9.16   4.205
        via1     8.87   3.945  9.13   4.205
        metal2   8.815  3.89   9.185  4.26
        via2     8.86   3.935  9.14   4.215
        metal3   8.7    3.775  9.3    4.375
        metal1   8.77  15.145  9.23  15.405
        via1     8.87  15.145  9.13  15.405
        metal1   8.25   5.0    8.55  18.8
        metal1   8.87  16.15   9.13  17.295
        metal1   9.28  18.9    9.51  19.4
    } {
        foreach {left right} [list $x1 $x2 [expr {21.0 - $x2}] [expr {21.0 - $x1}]] {
            box ${left}um ${y1}um ${right}um ${y2}um
            paint $layer
        }
    }

    # PORTS
    set index 0
    foreach {name layer x1 y1 x2 y2} {
        VDD   metal2   0     15.1    20    15.45
        VDDH  metal1   0     19.3    20    20.1
        VSS   metal1   0      0      20     0.8
        inp   metal3   8.7    3.775   9.3   4.375
        inn   metal3  11.7    3.775  12.3   4.375
        outp  metal3   4.7   16.7     5.3  17.3
        outn  metal3  14.7   16.7    15.3  17.3
    } {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr index]
    }
    box 0 0 0 0
}
