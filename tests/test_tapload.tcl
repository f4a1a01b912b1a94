source [file join $root scripts tapload.tcl]
set cases [file join $root tests cases]

# ---- TAP LOAD ----

test "tap load by group" {
    set rows [tapload::table [tapload::read [file join $cases tapload_ok.spice]]]
    check {[llength $rows] == 12} "not twelve ring nodes"
    foreach row $rows {
        lassign $row node sums total
        check {[near [dict get $sums VSS] 3.5 1e-9]} "$node: VSS [dict get $sums VSS]"
        check {[near [dict get $sums VDD] 0.5 1e-9]} "$node: VDD [dict get $sums VDD]"
        check {[near [dict get $sums own_source_top] 0.25 1e-9]} "$node: source"
        check {[near [dict get $sums buffers] 0.1 1e-9]} "$node: buffers"
        check {[near [dict get $sums twin] 0.3 1e-9]} "$node: twin from either end"
        check {[near $total 4.65 1e-9]} "$node: total $total"
    }
}

test "tap load garbled value fails" {
    must_fail {tapload::read [file join $cases tapload_garbled.spice]} "*not a number*"
}

test "tap load missing ring node fails" {
    must_fail {tapload::read [file join $cases tapload_no_tap.spice]} "*no capacitance on tap_n5*"
}

test "tap load missing file fails" {
    must_fail {tapload::read [file join $cases absent.spice]} "*cannot read*"
}

test "tap load empty netlist fails" {
    must_fail {tapload::read [file join $cases ok.dat]} "*no capacitors*"
}
