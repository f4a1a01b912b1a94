package require Tcl 8.6

namespace eval session {
    variable marker "@@sictap-ready@@"
}

# One ngspice process in pipe mode on deck, kept open for a whole bench.
proc session::open {deck log} {
    set pipe [::open [list | ngspice -p $deck 2>@1] r+]
    fconfigure $pipe -buffering line
    set logfile [::open $log w]
    dict set state pipe $pipe
    dict set state log $logfile
    run $state {set num_threads=1}
    return $state
}

# Sends commands and reads up to the marker. An ngspice error voids the run.
proc session::run {state commands} {
    variable marker
    set pipe [dict get $state pipe]
    set logfile [dict get $state log]
    foreach command [split $commands \n] {
        if {[string trim $command] ne ""} {
            puts $pipe $command
        }
    }
    puts $pipe "echo $marker"
    flush $pipe
    set lines {}
    while {1} {
        if {[gets $pipe line] < 0} {
            error "session: ngspice ended before answering: [join [lrange $lines end-5 end] { | }]"
        }
        puts $logfile $line
        if {[string match "*$marker*" $line] && ![string match "*echo $marker*" $line]} {
            break
        }
        lappend lines $line
    }
    flush $logfile
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix} $line]} {
            error "session: $line"
        }
    }
    return $lines
}

proc session::close {state} {
    set pipe [dict get $state pipe]
    catch {puts $pipe quit; flush $pipe}
    catch {::close $pipe}
    ::close [dict get $state log]
}

# Writes the named vectors of the last run to path as wrdata with one time column.
proc session::write {state path vectors} {
    run $state "set wr_singlescale\nset wr_vecnames\nwrdata $path $vectors"
}

# Builds a deck from signoff's header and netlist, the project's assemblies and the
# bench's circuit fragments, in order.
proc session::deck {path title includes fragments} {
    global env
    set channel [::open $path w]
    puts $channel $title
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "session: $name is not set or not readable"
        }
        puts $channel ".include $env($name)"
    }
    foreach include $includes {
        if {![file readable $include]} {
            error "session: missing $include"
        }
        puts $channel ".include [file normalize $include]"
    }
    foreach fragment $fragments {
        set source [::open $fragment r]
        puts $channel [::read $source]
        ::close $source
    }
    puts $channel ".end"
    ::close $channel
}
