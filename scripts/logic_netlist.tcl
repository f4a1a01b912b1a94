#!/usr/bin/env tclsh
package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build logic sictap_trim.spice]}]]
set top sictap_trim

set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $cells lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kit_spice [file join $cells spice sky130_fd_sc_hd.spice]
foreach path [list $liberty $kit_spice [file join $root rtl $top.sv]] {
    if {![file readable $path]} {
        puts stderr "logic_netlist: $path is missing"
        exit 1
    }
}

# ---- SYNTHESIS ----
# The probe and lpflow cells are the platform's own don't-use cells. The isolation
# cell is instantiated in the RTL, so it is kept.
set dir [file dirname $output]
file mkdir $dir
set json_path [file join $dir $top.json]
set dont_use {}
foreach pattern {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_*} {
    lappend dont_use -dont_use $pattern
}
set commands [list \
    "read_liberty -lib $liberty" \
    "read_slang [file join $root rtl $top.sv] --top $top" \
    "hierarchy -check -top $top" \
    "synth -top $top -flatten" \
    "dfflibmap -liberty $liberty $dont_use" \
    "abc -liberty $liberty $dont_use" \
    "opt_clean -purge" \
    "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "insbuf -buf sky130_fd_sc_hd__buf_1 A X" \
    "check -assert -mapped" \
    "tee -q -o [file join $dir $top.stat] stat -liberty $liberty" \
    "write_json $json_path"]
set script [file join $dir $top.ys]
set handle [open $script w]
puts $handle [join $commands \n]
close $handle

# abc stalls with a long TMPDIR
set env(TMPDIR) /tmp
file delete $json_path
if {[catch {exec yosys -q -l [file join $dir $top.log] -s $script} message]} {
    puts stderr "logic_netlist: yosys failed: $message"
    exit 1
}

# ---- KIT PORT ORDER ----
proc kit_ports {path} {
    set ports [dict create]
    set handle [open $path r]
    set current ""
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set current $name
            dict set ports $name [regexp -all -inline {\S+} $rest]
        } elseif {$current ne "" && [regexp {^\s*\+(.*)$} $line -> rest]} {
            dict lappend ports $current {*}[regexp -all -inline {\S+} $rest]
        } else {
            set current ""
        }
    }
    close $handle
    return $ports
}

set kit [kit_ports $kit_spice]
set power {VPWR VDD VPB VDD VGND VSS VNB VSS}

# ---- NETS ----
set handle [open $json_path r]
set design [json::json2dict [read $handle]]
close $handle
set module [dict get $design modules $top]

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} [string trimleft $name \\] _ name
    return $name
}

set net_names [dict create]
set used_names [dict create VDD 1 VSS 1]
set port_list {VDD VSS}
dict for {port description} [dict get $module ports] {
    set bits [dict get $description bits]
    set index [expr {[dict exists $description offset] ? [dict get $description offset] : 0}]
    foreach bit $bits {
        set name [expr {[llength $bits] > 1 ? "$port$index" : $port}]
        incr index
        if {![string is integer $bit]} {
            puts stderr "logic_netlist: port $port is tied to a constant"
            exit 1
        }
        if {[dict exists $net_names $bit]} {
            puts stderr "logic_netlist: ports [dict get $net_names $bit] and $name share one net"
            exit 1
        }
        dict set net_names $bit $name
        dict set used_names $name 1
        lappend port_list $name
    }
}
dict for {name description} [dict get $module netnames] {
    if {[dict get $description hide_name]} continue
    set bits [dict get $description bits]
    set index 0
    foreach bit $bits {
        set spice [spice_name [expr {[llength $bits] > 1 ? "${name}_$index" : $name}]]
        incr index
        if {![string is integer $bit] || [dict exists $net_names $bit] || [dict exists $used_names $spice]} continue
        dict set net_names $bit $spice
        dict set used_names $spice 1
    }
}

proc net {bit} {
    global net_names used_names
    if {![string is integer $bit]} {
        error "constant $bit on a cell pin"
    }
    if {![dict exists $net_names $bit]} {
        if {[dict exists $used_names n$bit]} {
            error "net name n$bit is taken"
        }
        dict set net_names $bit n$bit
        dict set used_names n$bit 1
    }
    return [dict get $net_names $bit]
}

# ---- INSTANCES ----
set lines {}
set counts [dict create]
set flops 0
set serial 0
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $kit $type]} {
        puts stderr "logic_netlist: $name is a $type, which the kit's SPICE does not hold"
        exit 1
    }
    dict incr counts $type
    if {[regexp {__(dfr|dfs|dfx|dfb|edf|sdf)} $type]} { incr flops }
    set connections [dict get $cell connections]
    if {[dict get $cell hide_name]} {
        set instance x[incr serial]
    } else {
        set instance x[spice_name $name]
    }
    set pins [dict get $kit $type]
    if {"VPWR" ni $pins || "VGND" ni $pins} {
        puts stderr "logic_netlist: $type has no VPWR and VGND in the kit's SPICE"
        exit 1
    }
    set nodes {}
    foreach pin $pins {
        if {[dict exists $power $pin]} {
            lappend nodes [dict get $power $pin]
        } elseif {[dict exists $connections $pin]} {
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} {
                puts stderr "logic_netlist: $name.$pin has [llength $bits] bits"
                exit 1
            }
            if {[catch {net [lindex $bits 0]} node]} {
                puts stderr "logic_netlist: $name.$pin: $node"
                exit 1
            }
            lappend nodes $node
        } elseif {[dict exists $design modules $type ports $pin direction]
                  && [dict get $design modules $type ports $pin direction] eq "output"} {
            lappend nodes ${instance}_$pin
        } else {
            puts stderr "logic_netlist: $name.$pin is not connected"
            exit 1
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni $pins} {
            puts stderr "logic_netlist: $type has no pin $pin in the kit's SPICE"
            exit 1
        }
    }
    lappend lines "$instance [join $nodes] $type"
}

# ---- OUTPUT ----
set handle [open $output.new w]
puts $handle "* $top as sky130_fd_sc_hd cells, from yosys"
puts $handle ""
puts $handle ".subckt $top [join $port_list]"
puts $handle [join $lines \n]
puts $handle ".ends"
close $handle
file rename -force $output.new $output

set total [tcl::mathop::+ {*}[dict values $counts]]
puts "$top: $total cells, $flops flops"
foreach type [lsort [dict keys $counts]] {
    puts [format "  %-40s %4d" $type [dict get $counts $type]]
}
puts "wrote $output"
