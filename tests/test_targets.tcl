source [file join $root scripts targets.tcl]

# ---- POINTS ----

test "process names stand for their sign-off corner" {
    check {[corner_of ss] eq "ss_cold" && [corner_of ff] eq "ff_hot" && [corner_of tt] eq "tt"} "mapping"
    check {[corner_of ss_hot] eq "ss_hot" && [corner_of ff_cold_lv] eq "ff_cold_lv"} "corner names"
}

test "unknown corner stops" {
    must_fail {corner_of sss} "*no corner 'sss'*"
}

test "point gives one key a flag" {
    set flags [point {VDD 1.62 VDDH 3.0 TEMP -20}]
    check {$flags eq {--at vdd=1.62 --at vddh=3.0 --at temp=-20}} "flags $flags"
    check {[point {VDD "" VDDH "" TEMP 85}] eq {--at temp=85}} "empty values are left out"
}

test "value that is no number stops" {
    must_fail {point {VDD 1.7x VDDH "" TEMP ""}} "*VDD=1.7x is not a number*"
}

test "value outside the operating range stops" {
    must_fail {point {VDD 1.8 VDDH 3.7 TEMP ""}} "*VDDH=3.7 lies outside*"
    must_fail {point {VDD "" VDDH "" TEMP -40}} "*TEMP=-40 lies outside*"
}

# ---- FIGURES ----

test "figures read name = number lines only" {
    set printed [figures [file join $root tests cases figures.log]]
    check {[dict get $printed width1_ps] eq {3.331000e+02 3.2950e+02}} "width [dict get $printed width1_ps]"
    check {[dict get $printed spread_ps] == 12.5 && [dict get $printed gated_ok] == 1} "others $printed"
    check {[dict size $printed] == 3} "kept $printed"
}

test "nan figure fails" {
    must_fail {figures [file join $root tests cases figures_nan.log]} "*ratio = nan is not a number*"
}

test "missing log fails" {
    must_fail {figures [file join $root tests cases absent.log]} "*couldn't open*"
}

test "unknown block stops" {
    must_fail {mc nosuch 7 10 tt} "*BLOCK=nosuch has no bench*"
}
