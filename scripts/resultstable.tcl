#!/usr/bin/env tclsh
# The README's results table from a signoff run's spec/table.md.
# Usage: tclsh scripts/resultstable.tcl build/signoff/sictap/spec/table.md

if {[llength $argv] != 1 || ![file readable [lindex $argv 0]]} {
    puts stderr "resultstable: give a readable spec/table.md"
    exit 2
}
set channel [open [lindex $argv 0]]
set lines [split [read $channel] \n]
close $channel
puts "| Row | Limit | Worst | Corner | Source |"
puts "|---|---|---|---|---|"
foreach line [lrange $lines 2 end] {
    if {![string match "|*" $line]} continue
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {[llength $cells] != 8} {
        puts stderr "resultstable: unexpected row: $line"
        exit 2
    }
    lassign $cells row limit worst unit where least greatest status
    set unit [expr {$unit eq "" ? "" : " $unit"}]

    # measured rows say where they were judged: "met on the schematic"
    if {[string match "not measured*" $status]} {
        set worst [expr {[string match "*stretch*" $status] ? "not built (stretch)" : "not built"}]
        set where ""
        set source ""
    } elseif {[regexp {^(met|missed) on the (.+)$} $status -> verdict source]} {
        set worst "$worst$unit[expr {$verdict eq "missed" ? " (missed)" : ""}]"
    } else {
        puts stderr "resultstable: unknown status: $status"
        exit 2
    }
    puts "| $row | $limit$unit | $worst | $where | $source |"
}
