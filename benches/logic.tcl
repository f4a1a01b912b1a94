#!/usr/bin/env tclsh
# Trim search around the real-number model of the ring, and the reset test, in Icarus.
# Prints failures, cases and reset_unknowns; every failed case is listed as a MISS line.

set root [pwd]
set model [file join $root rtl sictap_model.sv]
if {![info exists env(SIGNOFF_DIR)] || ![info exists env(PDK_ROOT)]} {
    puts stderr "logic: SIGNOFF_DIR and PDK_ROOT must be set"
    exit 1
}
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set image [file join $env(SIGNOFF_DIR) logic_tb.vvp]

if {[catch {
    exec iverilog -g2012 -o $image benches/logic_tb.sv $model rtl/sictap_trim.sv \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] 2>@1
    set output [exec vvp -n $image]
} message]} {
    puts stderr "logic: $message"
    exit 1
}

# ---- FIGURES ----
set summary {}
set unknowns {}
foreach line [split $output \n] {
    if {[regexp {^(pass|MISS) } $line]} {
        puts $line
    } elseif {[regexp {^cases (\d+) failures (\d+)$} $line -> cases failures]} {
        set summary [list $cases $failures]
    } elseif {[regexp {^reset_unknowns (\d+)$} $line -> count]} {
        set unknowns $count
    } elseif {[regexp {TIMEOUT|ABORT|error|fatal} $line]} {
        puts stderr "logic: $line"
        exit 1
    }
}
if {$summary eq "" || $unknowns eq ""} {
    puts stderr "logic: the testbench printed no summary"
    exit 1
}
lassign $summary cases failures
puts "failures = $failures"
puts "cases = $cases"
puts "reset_unknowns = $unknowns"
