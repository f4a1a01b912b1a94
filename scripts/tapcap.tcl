# Wiring capacitance on each ring tap of the extracted phasegen, summed by the
# other net. Each coupling between two nets is one capacitor in the netlist.
set netlist [expr {$argc > 0 ? [lindex $argv 0] : "build/extracted/phasegen.spice"}]
set handle [open $netlist]
set text [read $handle]
close $handle

set taps {}
foreach side {p n} {
    foreach stage {0 1 2 3 4 5} {
        lappend taps tap_$side$stage
    }
}
foreach tap $taps {
    foreach group {VSS VDD complement stage ring other} {
        set sum($tap,$group) 0.0
    }
}

# GROUPS
# stage: source and top nodes of the stage that drives the tap and of the one it drives
proc group_of {tap net} {
    regexp {tap_([pn])([0-5])} $tap -> side stage
    set other [expr {$side eq "p" ? "n" : "p"}]
    set next [expr {($stage + 1) % 6}]
    if {$net eq "VSS" || $net eq "VDD"} {
        return $net
    }
    if {$net eq "tap_$other$stage"} {
        return complement
    }
    if {[regexp "^xring_xstage($stage|$next)_(source|top)\$" $net]} {
        return stage
    }
    if {[regexp {^tap_[pn][0-5]$} $net]} {
        return ring
    }
    return other
}

foreach line [split $text \n] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
        continue
    }
    set value [expr {$value * 1e15}]
    foreach {tap net} [list $a $b $b $a] {
        if {$tap in $taps} {
            set group [group_of $tap $net]
            set sum($tap,$group) [expr {$sum($tap,$group) + $value}]
        }
    }
}

puts "| Tap | VSS | VDD | Complementary tap | Source and top nodes | Other taps | Other nets | Total (fF) |"
puts "|---|---|---|---|---|---|---|---|"
foreach tap $taps {
    set total 0.0
    set row "| $tap"
    foreach group {VSS VDD complement stage ring other} {
        append row [format " | %.2f" $sum($tap,$group)]
        set total [expr {$total + $sum($tap,$group)}]
    }
    append row [format " | %.2f |" $total]
    puts $row
}
