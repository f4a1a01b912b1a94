#!/usr/bin/env tclsh
# Gate pulses of sictap_core at the searched code, six 100 fF loads.

set root [pwd]
source [file join $root scripts corebench.tcl]

# Mean power of the trim logic's kit-cell netlist, idle after reset with ring_clk at
# the given period, over two clk_ref periods from its second rising edge.
proc logic_power {period} {
    set dir [core::get dir]
    set deck [file join $dir logic_power.sp]
    session::deck $deck "* trim logic power" {build/logic/sictap_trim.spice build/xschem/tapinv.spice} \
        {benches/drivers.cir benches/logic_power.cir}
    set spice [session::open $deck [file join $dir logic_power.log]]
    set path [file join $dir logic_power.dat]
    set failed [catch {
        session::run $spice "alterparam period=$period\nreset\nsave i(vvdd_logic)\ntran 100p 200n"
        session::write $spice $path i(vvdd_logic)
    } message]
    session::close $spice
    if {$failed} {
        error "logic power: $message"
    }
    set data [wave::read $path]
    return [wave::mean_power [dict get $data time] [list [core::get vdd] [dict get $data i(vvdd_logic)]] 69e-9 197e-9]
}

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

    # The logic's own power joins the core's at the typical point (tt, 1.8 V, 3.3 V,
    # 27 C, no mismatch sample), where the limit is set. Its run takes about 5 minutes,
    # so it is left out at every other point.
    if {$env(SIGNOFF_PROCESS) eq "tt" && $env(SIGNOFF_TEMP) == 27 && $env(SIGNOFF_SEED) eq ""
        && [core::get vdd] == 1.8 && [core::get vddh] == 3.3} {
        set logic [logic_power [dict get $result period]]
    }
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
if {[info exists logic]} {
    puts [format "logic_power_mw = %.3f" [expr {1e3 * $logic}]]
    puts [format "macro_power_mw = %.3f" [expr {1e3 * ($power + $logic)}]]
}
