#!/usr/bin/env tclsh
# Bench times of a finished signoff run, from the file times of each run folder.
# Every run is one ngspice thread, so its wall time is its CPU time.
# Usage: tclsh scripts/benchtimes.tcl build/signoff/sictap

package require Tcl 8.6

lassign $argv out
if {$out eq "" || ![file isdirectory [file join $out spec]]} {
    puts stderr "benchtimes: no spec folder under '$out'"
    exit 2
}

proc span {folder} {
    set first Inf
    set last -Inf
    foreach path [glob -nocomplain -types f [file join $folder *]] {
        set time [file mtime $path]
        set first [expr {min($first, $time)}]
        set last [expr {max($last, $time)}]
    }
    if {$first == Inf} {
        error "empty run folder $folder"
    }
    return [expr {$last - $first}]
}

puts [format "%-12s %5s %12s %12s" bench runs "total min" "longest min"]
set all 0
foreach bench [lsort [glob -nocomplain -types d -tails -directory [file join $out spec] *]] {
    set runs [glob -nocomplain -types d [file join $out spec $bench *]]
    if {![llength $runs]} continue
    set total 0
    set longest 0
    foreach run $runs {
        set seconds [span $run]
        incr total $seconds
        set longest [expr {max($longest, $seconds)}]
    }
    incr all $total
    puts [format "%-12s %5d %12.1f %12.1f" $bench [llength $runs] [expr {$total / 60.0}] [expr {$longest / 60.0}]]
}
puts [format "%-12s %5s %12.1f" all "" [expr {$all / 60.0}]]
