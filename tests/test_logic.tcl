# Trim search cases in Icarus; each line the testbench prints is one test.

set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set image [file join $root build logic trim_cases.vvp]
file mkdir [file dirname $image]

if {[catch {
    exec iverilog -g2012 -o $image [file join $root tests trim_cases_tb.sv] [file join $root rtl sictap_trim.sv] \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] 2>@1
    exec vvp -n $image
} output]} {
    test "trim search cases run" { error $output }
} else {
    set summary 0
    foreach line [split $output \n] {
        if {[regexp {^pass (.*)$} $line -> name]} {
            test "trim search: $name" {}
        } elseif {[regexp {^MISS (.*)$} $line -> name]} {
            test "trim search: $name" [list error $name]
        } elseif {[regexp {^cases (\d+) failures (\d+)$} $line -> cases failures]} {
            set summary 1
        } elseif {[regexp {TIMEOUT} $line]} {
            test "trim search cases finish" { error "timeout" }
        }
    }
    if {!$summary} {
        test "trim search cases summary" { error "the testbench printed no summary" }
    }
}
