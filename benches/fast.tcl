#!/usr/bin/env tclsh
# Gate pulses of sictap_core in the 400 MHz range at the code searched in that range.

set root [pwd]
source [file join $root scripts corebench.tcl]

if {[catch {
    core::start fast "400 MHz range on sictap_core" benches/core.cir 1

    # The parameter holds across the resets of every later run, the search's included.
    session::run [core::get spice] "alterparam range_level=[core::get vdd]"
    set searched [core::search {+range=1}]
    set code [dict get $searched code]
    set frequency [dict get $searched frequencies $code]

    set data [core::run [list code $code busy_level 0 rise0 2n] [core::record_length $searched] \
        {v(cg1) v(cg2) v(cg3) v(cg4) v(cg5) v(dg)}]
    set result [wave::pulses [core::gates $data] [core::get vddh]]
    core::finish
} message]} {
    puts stderr "fast: $message"
    catch core::finish
    exit 1
}

# A gate with no judged pulse averages to zero, which must not pass as a width.
foreach width [dict get $result widths] {
    if {$width <= 0.0} {
        puts stderr "fast: a collection gate has no pulse in any judged period"
        exit 1
    }
}

foreach probe [lsort -integer [dict keys [dict get $searched frequencies]]] {
    puts [format "code %2d: %.3f MHz" $probe [dict get $searched frequencies $probe]]
}
puts [format "period %.1f ps" [expr {1e12 * [dict get $result period]}]]
puts "good periods [dict get $result good_periods] of 8"
puts [format "freq_mhz = %.3f" $frequency]
foreach width [dict get $result widths] {
    puts [format "width_ps = %.1f" [expr {1e12 * $width}]]
}
