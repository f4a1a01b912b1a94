#!/usr/bin/env tclsh
# Trim search on transistors: the RTL search in Icarus against phasegen and tailbias in
# one ngspice session. Prints freq_mhz, step_pct, f_code0_mhz and f_code63_mhz.

set root [pwd]
source [file join $root scripts corebench.tcl]

if {[catch {
    core::start trim "trim search on transistors" benches/trim.cir 0
    set result [core::search]
    set code [dict get $result code]
    set measured [dict get $result frequencies]
    foreach probe [list 0 63 $code [expr {$code + 1}] [expr {$code - 1}]] {
        if {$probe < 0 || $probe > 63 || [dict exists $measured $probe]} continue
        dict set measured $probe [core::ring_frequency $probe]
    }
    core::finish
} message]} {
    puts stderr "trim: $message"
    catch core::finish
    exit 1
}

# ---- FIGURES ----
set f [dict get $measured $code]
set steps {}
if {$code < 63} { lappend steps [expr {[dict get $measured [expr {$code + 1}]] / $f - 1.0}] }
if {$code > 0} { lappend steps [expr {$f / [dict get $measured [expr {$code - 1}]] - 1.0}] }

foreach probe [lsort -integer [dict keys $measured]] {
    puts [format "code %2d: %.3f MHz" $probe [dict get $measured $probe]]
}
puts [format "freq_mhz = %.3f" $f]
puts [format "step_pct = %.3f" [expr {100.0 * [::tcl::mathfunc::max {*}$steps]}]]
puts [format "f_code0_mhz = %.3f" [dict get $measured 0]]
puts [format "f_code63_mhz = %.3f" [dict get $measured 63]]
