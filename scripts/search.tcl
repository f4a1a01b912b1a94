package require Tcl 8.6

namespace eval search {}

# Runs the trim search bench (a compiled vvp image) and answers each code it
# visits with the frequency that measure returns (MHz). Returns a dict: code,
# busy, done, error, visited (codes in order) and frequencies (code -> MHz).
# plusargs go to the bench (+range=1 searches the 400 MHz range).
proc search::run {image measure {plusargs {}}} {
    set pipe [open [list | vvp -n $image {*}$plusargs 2>@1] r+]
    fconfigure $pipe -buffering line
    set visited {}
    set frequencies [dict create]
    set result ""
    while {[gets $pipe line] >= 0} {
        if {[regexp {^CODE (\d+)$} $line -> code]} {
            lappend visited $code
            if {![dict exists $frequencies $code]} {
                dict set frequencies $code [{*}$measure $code]
            }
            puts $pipe [dict get $frequencies $code]
            flush $pipe
        } elseif {[regexp {^RESULT (\d+) (\d) (\d) (\d)(.*)$} $line -> code busy done error rest]} {
            set result [dict create code $code busy $busy done $done error $error \
                timeout [expr {[string trim $rest] eq "timeout"}]]
        } elseif {[regexp {^ABORT} $line]} {
            catch {close $pipe}
            error "search: $line"
        }
    }
    if {[catch {close $pipe} message]} {
        error "search: vvp failed: $message"
    }
    if {$result eq ""} {
        error "search: the bench printed no result"
    }
    dict set result visited $visited
    dict set result frequencies $frequencies
    return $result
}
