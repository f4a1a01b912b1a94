package require Tcl 8.6

# Shared set-up of the command benches: the RTL search in Icarus and one ngspice
# session on the bench's deck, kept for the search and the measurement.
namespace eval core {
    variable settings
    variable assemblies {spice/tailbias.spice spice/pulsegen.spice spice/sictap_core.spice}
}

# Builds the deck from the shared drivers and the bench's circuit, compiles the
# search and opens the session. busy 1 holds en_h low while codes are visited,
# for circuits that hold pgate.
proc core::start {bench title circuit busy} {
    global env root
    variable settings
    variable assemblies
    foreach script {wave session search} {
        uplevel #0 [list source [file join $root scripts $script.tcl]]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDH PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set settings [dict create busy $busy dir $dir]
    dict set settings vdd $env(SIGNOFF_VDD)
    dict set settings vddh $env(SIGNOFF_VDDH)

    # logic
    set image [file join $dir trim_tb.vvp]
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    exec iverilog -g2012 -o $image benches/trim_tb.sv rtl/sictap_trim.sv \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] 2>@1
    dict set settings image $image

    # analog
    set deck [file join $dir $bench.sp]
    session::deck $deck "* $title" $assemblies [list benches/drivers.cir $circuit]
    dict set settings spice [session::open $deck [file join $dir ngspice.log]]
}

proc core::get {key} {
    variable settings
    return [dict get $settings $key]
}

# Runs one transient with the given parameters and returns the saved vectors.
# The 10 ps step limit keeps every gate edge resolved to a few ps.
proc core::run {parameters tstop vectors {step 10p}} {
    set spice [get spice]
    set commands {}
    foreach {name value} $parameters {
        lappend commands "alterparam $name=$value"
    }
    lappend commands reset "save [join $vectors { }]" "tran $step $tstop 0 $step"
    session::run $spice [join $commands \n]
    # the last run's record stays in the run folder for inspection
    set path [file join [get dir] run.dat]
    session::write $spice $path [join $vectors { }]
    return [wave::read $path]
}

# Ring frequency (MHz) at code, 0 for a ring that does not run. The run must outlast
# the tail's settling after wake (about 30 ns at ss_cold), or the search sees the
# fast first cycles and ends a few codes low, so only the last four periods count.
# A 20 ps step moves the frequency by under 0.05% against 10 ps (tt, code 25),
# far below the search's one count in 256.
proc core::ring_frequency {code} {
    set parameters [list code $code]
    if {[get busy]} {
        lappend parameters busy_level [get vdd] rise0 2n
    }
    set data [run $parameters 65n {v(ring_clk)} 20p]
    if {[catch {wave::frequency [dict get $data time] [dict get $data v(ring_clk)] [expr {[get vdd] / 2.0}] 4} f]} {
        puts stderr "code $code: $f"
        return 0.0
    }
    return $f
}

# Runs the search against the ring and returns its result dict (search::run).
proc core::search {{plusargs {}}} {
    set result [search::run [get image] core::ring_frequency $plusargs]
    if {[dict get $result timeout] || ![dict get $result done]} {
        error "search ended without done: $result"
    }
    puts "searched code [dict get $result code], visited [dict get $result visited]"
    return $result
}

# Length of a record from power-up that holds ten CG1 pulses after the wake, also
# for a ring left slow at code 63.
proc core::record_length {result} {
    set f [expr {1e6 * [dict get $result frequencies [dict get $result code]]}]
    if {$f <= 0} {
        error "the searched code does not run the ring"
    }
    return [expr {max(90e-9, 35e-9 + 12.0 / $f)}]
}

# Gate outputs renamed for the measurement code.
proc core::gates {data} {
    foreach gate {cg1 cg2 cg3 cg4 cg5 dg} {
        dict set data $gate [dict get $data v($gate)]
    }
    return $data
}

proc core::finish {} {
    session::close [get spice]
}
