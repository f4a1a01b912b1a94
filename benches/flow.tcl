#!/usr/bin/env tclsh
package require Tcl 8.6
package require json

set root [pwd]
set design sictap_trim

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# ---- STOCK FLOW ----
# One thread keeps the router's result the same from run to run.
set env(TMPDIR) /tmp
set flow_log [file join $work flow.log]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=1 finish]
if {[catch {exec {*}$make >& $flow_log}]} {
    set handle [open $flow_log r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    puts stderr [join [lrange $lines end-20 end] \n]
    fail "the stock flow stopped (log in $flow_log)"
}
set results [file join $work results sky130hd $design base]
set logs [file join $work logs sky130hd $design base]
foreach path [list $results/6_final.odb $results/6_final.spef $logs/5_2_route.json $logs/6_report.json] {
    if {![file exists $path]} {
        fail "the flow wrote no [file tail $path]"
    }
}

# ---- TIMING AND ISOLATION CELL ----
# Both Liberty corners are loaded in one session, with the project's constraints
# (5% derate included) and the extracted wiring of the routed block.
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set sta_script [file join $work timing.tcl]
set handle [open $sta_script w]
puts $handle [subst -nocommands {
define_corners slow fast
read_liberty -corner slow $libraries/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    foreach delay {max min} {
        report_checks -path_delay \$delay -scenes \$corner -group_path_count 3 -fields {slew cap fanout}
    }
}
report_check_types -max_slew -max_capacitance -violators

set block [ord::get_db_block]
set iso [\$block findInst clk_iso]
if {\$iso eq "NULL"} {
    puts "ISOLATION missing"
} else {
    set sinks {}
    foreach iterm [[\$block findNet clk_ref] getITerms] {
        set cell [\$iterm getInst]
        lappend sinks [\$cell getName]:[[\$cell getMaster] getName]/[[\$iterm getMTerm] getName]
    }
    puts "ISOLATION [[\$iso getMaster] getName] [[[\$iso findITerm A] getNet] getName] [join \$sinks ,]"
}
puts "SETUP [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
}]
close $handle

set sta_log [file join $work timing.log]
if {[catch {exec openroad -no_init -exit $sta_script >& $sta_log}]} {
    fail "timing run failed (log in $sta_log)"
}
set handle [open $sta_log r]
set report [read $handle]
close $handle

foreach {key name} {SETUP setup HOLD hold} {
    if {![regexp -line "^$key (-?\[0-9.\]+)\\s*$" $report -> value]} {
        fail "no $name slack in $sta_log"
    }
    set slack($name) $value
}

# The isolation cell must stay the kit's cell, fed by the clk_ref pin with no buffer
# between. Antenna diodes may share the net.
if {![regexp -line {^ISOLATION (\S+) (\S+) (\S+)\s*$} $report -> master input sinks]} {
    fail "clk_iso is missing from the routed block"
}
if {$master ne "sky130_fd_sc_hd__lpflow_inputiso0p_1"} {
    fail "clk_iso became $master"
}
if {$input ne "clk_ref"} {
    fail "clk_iso's input is $input, not the clk_ref pin"
}
set diodes 0
foreach sink [split $sinks ,] {
    if {$sink eq "clk_iso:sky130_fd_sc_hd__lpflow_inputiso0p_1/A"} continue
    if {[string match {*:sky130_fd_sc_hd__diode_*/DIODE} $sink]} {
        incr diodes
        continue
    }
    fail "clk_ref also drives $sink"
}
puts "isolation cell clk_iso: $master, fed by the clk_ref pin ($diodes antenna diodes on the net)"

# ---- ROUTING ----
set handle [open $logs/5_2_route.json r]
set metrics [json::json2dict [read $handle]]
close $handle
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "the router's metrics hold no violation count"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} {
    fail "violation count '$violations' is not a number"
}

set handle [open $logs/6_report.json r]
set final [json::json2dict [read $handle]]
close $handle
foreach key {finish__design__instance__count__stdcell finish__design__instance__area__stdcell} {
    if {[dict exists $final $key]} {
        puts "$key: [dict get $final $key]"
    }
}

# ---- FIGURES ----
puts "setup_slack_ns = $slack(setup)"
puts "hold_slack_ns = $slack(hold)"
puts "route_violations = $violations"
