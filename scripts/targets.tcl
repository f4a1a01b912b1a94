#!/usr/bin/env tclsh
# Designer targets: make sim (the pulses bench at one point) and make mc (a block's
# bench over mismatch samples). Both run through signoff sim on benches/blocks.toml,
# which holds the macro's benches, the block benches and the crossing corners.

package require Tcl 8.6
package require math::statistics

set config benches/blocks.toml

# processes stand for the sign-off corner of their own extreme
set processes {tt tt ss ss_cold ff ff_hot}
set corners {tt ss_cold ss_hot ff_hot ss_cold_rlow ss_hot_rlow ss_cold_hv ss_hot_hv ss_cold_hvdd
    ff_hot_lv ff_hot_lv_rhigh ff_hot_rhigh ff_cold ff_cold_lv}
set blocks {ring ring_blk tailbias dac lvlshift lvlshift_blk pulsegen pulsegen_blk pgate pgate_blk}
set ranges {VDD {1.62 1.98} VDDH {3.0 3.6} TEMP {-20 85}}

proc stop {message} {
    return -code error -errorcode {TARGETS STOP} $message
}

proc corner_of {name} {
    global processes corners
    if {[dict exists $processes $name]} {
        return [dict get $processes $name]
    }
    if {$name in $corners} {
        return $name
    }
    stop "there is no corner '$name': give a process ([join [dict keys $processes] {, }]) or a corner ([join $corners {, }])"
}

# --at flags for the operating point, one key a flag
proc point {values} {
    global ranges
    set flags {}
    foreach {name key} {VDD vdd VDDH vddh TEMP temp} {
        set value [dict get $values $name]
        if {$value eq ""} continue
        if {![string is double -strict $value]} {
            stop "$name=$value is not a number"
        }
        lassign [dict get $ranges $name] low high
        if {$value < $low || $value > $high} {
            stop "$name=$value lies outside the operating range $low to $high"
        }
        lappend flags --at $key=$value
    }
    return $flags
}

proc signoff {arguments} {
    puts "signoff sim [join $arguments { }]"
    if {[catch {exec signoff sim {*}$arguments >@stdout 2>@stderr}]} {
        exit 1
    }
}

# Figures a run printed as "name = number", in order.
proc figures {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            dict lappend result $name $value
        } elseif {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
            error "$path: $name = $value is not a number"
        }
    }
    return $result
}

proc mc {block seed samples corner} {
    global config blocks
    if {![dict exists $blocks $block]} {
        stop "BLOCK=$block has no bench: give one of [join [dict keys $blocks] {, }]"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        stop "SEED=$seed must be a positive integer"
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        stop "SAMPLES=$samples must be an integer of at least 2"
    }
    set bench [dict get $blocks $block]
    set out build/mc/$bench
    signoff [list $config $bench --corner [corner_of $corner] --samples $samples --seed $seed -j 2 --out $out]

    set runs [lsort -dictionary [glob -nocomplain -types d [file join $out spec $bench *_sample_*]]]
    if {[llength $runs] != $samples} {
        stop "found [llength $runs] sample runs in $out, expected $samples"
    }
    set table [dict create]
    foreach run $runs {
        set logs [glob -nocomplain [file join $run run.log] [file join $run command.log]]
        if {![llength $logs]} {
            stop "no log in $run"
        }
        set printed [figures [lindex $logs 0]]
        if {![dict size $printed]} {
            stop "no figures in [lindex $logs 0]"
        }
        set line [file tail $run]
        dict for {name values} $printed {
            append line "  $name=[join $values ,]"
            foreach value $values {
                dict lappend table $name $value
            }
        }
        puts $line
    }

    puts [format "%-28s %12s %12s %12s %12s" figure least greatest mean sigma]
    dict for {name values} $table {
        set sigma [expr {[llength $values] > 1 ? [::math::statistics::stdev $values] : 0.0}]
        puts [format "%-28s %12.5g %12.5g %12.5g %12.5g" $name \
            [::tcl::mathfunc::min {*}$values] [::tcl::mathfunc::max {*}$values] \
            [::math::statistics::mean $values] $sigma]
    }
}

proc main {argv} {
    lassign $argv target
    switch -- $target {
        sim {
            lassign $argv - corner vdd vddh temp
            set flags [point [dict create VDD $vdd VDDH $vddh TEMP $temp]]
            signoff [concat [list $::config pulses --corner [corner_of $corner] --samples 0] $flags]
        }
        mc {
            lassign $argv - block seed samples corner
            mc $block $seed $samples $corner
        }
        default {
            stop "usage: targets.tcl sim CORNER VDD VDDH TEMP | mc BLOCK SEED SAMPLES CORNER"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message options]} {
        if {[dict get $options -errorcode] eq {TARGETS STOP}} {
            puts stderr "make: $message"
            exit 2
        }
        return -options $options $message
    }
}
