package require Tcl 8.6

# Shared set-up of the command benches that hold sictap_core: the RTL search in
# Icarus and one ngspice session on the core deck, busy held high while the
# visited codes are simulated.
namespace eval core {
    variable settings
}

proc core::start {bench} {
    global env root
    variable settings
    foreach script {wave session search} {
        uplevel #0 [list source [file join $root scripts $script.tcl]]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDH PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    dict set settings dir $dir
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
    session::deck $deck "* $bench bench on sictap_core" \
        {spice/ring.spice spice/phasegen.spice spice/tailbias.spice spice/pulsegen.spice spice/sictap_core.spice} \
        benches/core.cir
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

# Ring frequency at code with busy high: en_h stays low and the ring runs. The
# search needs it to well under one count in 256, so the last four periods serve.
# The run must outlast the tail's settling after wake (about 30 ns at ss_cold), or
# the search sees the fast first cycles and ends a few codes low.
proc core::ring_frequency {code} {
    set data [run [list code $code busy_level [get vdd] rise0 2n] 65n {v(ring_clk)}]
    if {[catch {wave::frequency [dict get $data time] [dict get $data v(ring_clk)] [expr {[get vdd] / 2.0}] 4} f]} {
        puts stderr "code $code: $f"
        return 0.0
    }
    return $f
}

proc core::search {} {
    set result [search::run [get image] core::ring_frequency]
    if {[dict get $result timeout] || ![dict get $result done]} {
        error "search ended without done: $result"
    }
    puts "searched code [dict get $result code], visited [dict get $result visited]"
    return [dict get $result code]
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
