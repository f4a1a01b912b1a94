# Sums the extracted capacitance on each ring node of phasegen by the net at its other end.
namespace eval tapload {
    variable taps {tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5}
    variable groups {VSS VDD twin own_source_top other_taps bias_enable buffers shifters other}
}

proc tapload::value {text} {
    set scale {f 1e-15 p 1e-12 a 1e-18 n 1e-9}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpan]?)$} $text -> number unit]} {
        if {[string is double -strict $number]} {
            set factor [expr {$unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]]}]
            return [expr {$number * $factor * 1e15}]
        }
    }
    error "capacitor value is not a number: $text"
}

# Capacitors touching a ring node, as a dict of "node other" to fF.
proc tapload::read {file} {
    variable taps
    if {[catch {open $file} channel]} {
        error "cannot read $file"
    }
    set load [dict create]
    set count 0
    while {[gets $channel line] >= 0} {
        if {![regexp -nocase {^c\S*\s} $line]} continue
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b text]} {
            close $channel
            error "unparsed capacitor line: $line"
        }
        set fF [value $text]
        incr count
        foreach {node other} [list $a $b $b $a] {
            if {$node in $taps} {
                set key "$node $other"
                set before [expr {[dict exists $load $key] ? [dict get $load $key] : 0.0}]
                dict set load $key [expr {$before + $fF}]
            }
        }
    }
    close $channel
    if {$count == 0} {
        error "no capacitors in $file"
    }
    foreach node $taps {
        if {[llength [dict filter $load key "$node *"]] == 0} {
            error "no capacitance on $node in $file"
        }
    }
    return $load
}

proc tapload::group {node other} {
    regexp {^tap_([pn])(\d)$} $node -> side stage
    set twin tap_[expr {$side eq "p" ? "n" : "p"}]$stage
    switch -regexp -- $other {
        {^VSS$} { return VSS }
        {^VDD$} { return VDD }
        {^tap_} { return [expr {$other eq $twin ? "twin" : "other_taps"}] }
        {_(source|top)$} {
            return [expr {[regexp "xstage${stage}_" $other] ? "own_source_top" : "other"}]
        }
        {xbuffer|xinverter|^buf_|spare|^ring_clk$|^tap1$} { return buffers }
        {xshift|^P[0-5]$|^Pb[0-5]$} { return shifters }
        {^(ntail|ptail|en_b|kick)$|xstage} { return bias_enable }
        default { return other }
    }
}

# One row per ring node: the sum by group and the total, in fF.
proc tapload::table {load} {
    variable taps
    variable groups
    set rows {}
    foreach node $taps {
        set sums [dict create]
        foreach name $groups {dict set sums $name 0.0}
        dict for {key fF} [dict filter $load key "$node *"] {
            set name [group $node [lindex $key 1]]
            dict set sums $name [expr {[dict get $sums $name] + $fF}]
        }
        set total 0.0
        foreach name $groups {set total [expr {$total + [dict get $sums $name]}]}
        lappend rows [list $node $sums $total]
    }
    return $rows
}

proc tapload::print {rows} {
    variable groups
    puts "| node | [join $groups { | }] | total |"
    puts "|[string repeat ---| [expr {[llength $groups] + 2}]]"
    foreach row $rows {
        lassign $row node sums total
        set line "| $node |"
        foreach name $groups {append line [format " %.2f |" [dict get $sums $name]]}
        puts "$line [format %.2f $total] |"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/tapload.tcl EXTRACTED_NETLIST"
        exit 2
    }
    if {[catch {tapload::print [tapload::table [tapload::read [lindex $argv 0]]]} message]} {
        puts stderr "tapload: $message"
        exit 1
    }
}
