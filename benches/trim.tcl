#!/usr/bin/env tclsh
# Trim search on transistors: the RTL search in Icarus against phasegen and tailbias in
# one ngspice session. Prints freq_mhz, step_pct, f_code0_mhz and f_code63_mhz.

set root [pwd]
foreach script {wave session search} {
    source [file join $root scripts $script.tcl]
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# ---- LOGIC ----
set image [file join $dir trim_tb.vvp]
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
if {[catch {exec iverilog -g2012 -o $image benches/trim_tb.sv rtl/sictap_trim.sv \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] 2>@1} message]} {
    puts stderr "trim: iverilog failed: $message"
    exit 1
}

# ---- ANALOG ----
set deck [file join $dir trim.sp]
session::deck $deck "* trim search on transistors" \
    {spice/ring.spice spice/phasegen.spice spice/tailbias.spice} benches/trim.cir
set spice [session::open $deck [file join $dir ngspice.log]]

proc ring_frequency {code} {
    global spice dir vdd
    session::run $spice "alterparam code=$code\nreset\nsave ring_clk\ntran 10p 90n 0 10p"
    set path [file join $dir ring_$code.dat]
    session::write $spice $path v(ring_clk)
    set data [wave::read $path]
    file delete $path
    if {[catch {wave::frequency [dict get $data time] [dict get $data v(ring_clk)] [expr {$vdd / 2.0}]} f]} {
        # a ring that never started counts as stopped, which the search must see
        puts stderr "trim: code $code: $f"
        return 0.0
    }
    return $f
}

if {[catch {
    set result [search::run $image ring_frequency]
    set code [dict get $result code]
    if {[dict get $result timeout] || ![dict get $result done]} {
        error "search ended without done: $result"
    }
    set measured [dict get $result frequencies]
    foreach probe [list 0 63 $code [expr {$code + 1}] [expr {$code - 1}]] {
        if {$probe < 0 || $probe > 63 || [dict exists $measured $probe]} continue
        dict set measured $probe [ring_frequency $probe]
    }
} message]} {
    puts stderr "trim: $message"
    session::close $spice
    exit 1
}
session::close $spice

# ---- FIGURES ----
set f [dict get $measured $code]
set steps {}
if {$code < 63} { lappend steps [expr {[dict get $measured [expr {$code + 1}]] / $f - 1.0}] }
if {$code > 0} { lappend steps [expr {$f / [dict get $measured [expr {$code - 1}]] - 1.0}] }

puts "searched code $code, visited [dict get $result visited]"
puts [format "freq_mhz = %.3f" $f]
puts [format "step_pct = %.3f" [expr {100.0 * [::tcl::mathfunc::max {*}$steps]}]]
puts [format "f_code0_mhz = %.3f" [dict get $measured 0]]
puts [format "f_code63_mhz = %.3f" [dict get $measured 63]]
