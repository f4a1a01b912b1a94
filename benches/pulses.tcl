#!/usr/bin/env tclsh
# Gate pulses of sictap_core at the searched code, six 100 fF loads.

set root [pwd]
source [file join $root scripts corebench.tcl]

if {[catch {
    core::start pulses "pulses bench on sictap_core" benches/core.cir 1
    set searched [core::search]
    set code [dict get $searched code]
    set data [core::run [list code $code busy_level 0 rise0 2n] [core::record_length $searched] \
        {v(cg1) v(cg2) v(cg3) v(cg4) v(cg5) v(dg) i(vvdd) i(vvddh)}]
    set result [wave::pulses [core::gates $data] [core::get vddh]]
    set power [wave::mean_power [dict get $data time] \
        [list [core::get vdd] [dict get $data i(vvdd)] [core::get vddh] [dict get $data i(vvddh)]] \
        [dict get $result from] [dict get $result to]]
    set supplies {}
    foreach supply {vdd vddh} {
        lappend supplies [wave::mean_power [dict get $data time] \
            [list [core::get $supply] [dict get $data i(v$supply)]] [dict get $result from] [dict get $result to]]
    }
    core::finish
} message]} {
    puts stderr "pulses: $message"
    catch core::finish
    exit 1
}

puts [format "period %.1f ps" [expr {1e12 * [dict get $result period]}]]
puts "good_periods = [dict get $result good_periods]"
foreach width [dict get $result widths] {
    puts [format "width_ps = %.1f" [expr {1e12 * $width}]]
}
puts [format "spread_ps = %.1f" [expr {1e12 * [dict get $result spread]}]]
foreach overlap [dict get $result overlaps] {
    puts [format "overlap_ps = %.1f" [expr {1e12 * $overlap}]]
}
puts [format "power by supply: VDD %.3f mW, VDDH %.3f mW" {*}[lmap part $supplies {expr {1e3 * $part}}]]
puts [format "power_mw = %.3f" [expr {1e3 * $power}]]
