#!/usr/bin/env tclsh
# Wake-up of sictap_core from retention, with power-down entered inside CG1, CG3 and CG5.
# The gates must be parked from en_h's fall, and the drain gate counts among the runts.

set root [pwd]
source [file join $root scripts corebench.tcl]

set period 4e-9
set limits [dict create width_min 293e-12 width_max 373e-12 overlap_max 30e-12 \
    period $period period_tol 0.025 runt 293e-12 settle [expr {2 * $period}]]
set down_time 30e-9
set periods_before_entry 14
# en falls this far into the period that starts at CG1's rise: mid CG1, CG3, CG5
set entry_phases {0.04 0.21 0.38}

if {[catch {
    core::start wake "wake bench on sictap_core" benches/core.cir 1
    set searched [core::search]
    set code [dict get $searched code]
    set vectors {v(cg1) v(cg2) v(cg3) v(cg4) v(cg5) v(dg)}
    set half [expr {[core::get vddh] / 2.0}]

    # first wake fixes the delay from en to the pulse train
    set first [core::gates [core::run [list code $code busy_level 0 rise0 2n] [core::record_length $searched] $vectors]]
    set rises [wave::edges [dict get $first time] [dict get $first cg1] $half rise]
    if {[llength $rises] < 10} {
        error "first wake gave [llength $rises] CG1 pulses"
    }
    set delay [expr {[lindex $rises 0] - 2e-9}]
    set measured_period [expr {([lindex $rises end] - [lindex $rises end-8]) / 8.0}]

    # then three power-downs, each entered inside a pulse
    set parameters [list code $code busy_level 0 rise0 2n]
    set rise 2e-9
    set index 1
    foreach phase $entry_phases {
        set fall [expr {$rise + $delay + ($periods_before_entry + $phase) * $measured_period}]
        set rise [expr {$fall + $down_time}]
        lappend parameters fall$index $fall rise$index $rise
        incr index
    }
    set tstop [expr {$rise + $delay + 16 * $measured_period}]
    set data [core::gates [core::run $parameters $tstop [concat $vectors v(en) v(xcore.en_h)]]]

    # power-down intervals from en at VDD/2, each judged from en_h's fall
    set times [dict get $data time]
    set gate_offs [wave::edges $times [dict get $data v(xcore.en_h)] $half fall]
    set downs {}
    set fall [lindex $times 0]
    foreach crossing [wave::crossings $times [dict get $data v(en)] [expr {[core::get vdd] / 2.0}]] {
        lassign $crossing time direction
        if {$direction eq "rise"} {
            set down [list $fall $time]
            if {$fall > [lindex $times 0]} {
                set off [lsearch -inline -real -bisect $gate_offs $time]
                if {$off eq "" || $off < $fall} {
                    error "en_h did not fall in the power-down from [format %.2f [expr {1e9 * $fall}]] ns"
                }
                lappend down $off
            }
            lappend downs $down
        } else {
            set fall $time
        }
    }
    if {[llength $downs] != [llength $entry_phases] + 1} {
        error "en made [llength $downs] wakes, expected [expr {[llength $entry_phases] + 1}]"
    }
    set result [wave::wake $data [core::get vddh] $downs $limits]
    core::finish
} message]} {
    puts stderr "wake: $message"
    catch core::finish
    exit 1
}

set wake [dict get $result wake]
puts [format "wake_ns = %.2f" [expr {$wake == Inf ? 999.0 : 1e9 * $wake}]]
foreach runt [dict get $result runt_list] {
    lassign $runt gate start width
    puts [format "runt on %s at %.3f ns, %.1f ps wide" $gate [expr {1e9 * $start}] [expr {1e12 * $width}]]
}
puts "power-down intervals (en at VDD/2, ns): [lmap down $downs {format {%.2f..%.2f} {*}[lmap t $down {expr {1e9 * $t}}]}]"
puts "runts = [dict get $result runts]"
puts "gate_faults = [dict get $result gate_faults]"
