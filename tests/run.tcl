#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and prints the tally. Exit status 1 on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wave.tcl]
source [file join $root tests synth.tcl]

set passed 0
set failed 0
set misses {}

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc test {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc must_fail {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "wrong error: $message"
    }
}

foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
