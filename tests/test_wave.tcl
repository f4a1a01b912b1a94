set cases [file join $root tests cases]
set T 4e-9
set widths {345e-12 320e-12 340e-12 336e-12 325e-12}

# ---- READING ----

test "read wrdata file" {
    set data [wave::read [file join $cases ok.dat]]
    check {[dict get $data time] eq [dict get $data time]} "no time"
    check {[llength [dict get $data v(dg)]] == 4} "wrong row count"
    check {[lindex [dict get $data v(cg1)] 1] == 1.65} "wrong value"
}

test "missing file fails" {
    must_fail {wave::read [file join $cases absent.dat]} "*cannot read*"
}

test "garbled number fails" {
    must_fail {wave::read [file join $cases garbled.dat]} "*not a number*"
}

test "short row fails" {
    must_fail {wave::read [file join $cases short_row.dat]} "*fields*"
}

test "missing header fails" {
    must_fail {wave::read [file join $cases no_header.dat]} "*header*"
}

test "time going backwards fails" {
    must_fail {wave::read [file join $cases backwards.dat]} "*backwards*"
}

test "nan sample fails" {
    must_fail {wave::read [file join $cases nan.dat]} "*not a number*"
}

test "missing vector fails" {
    set data [synth::regular 12 $T $widths]
    dict unset data dg
    must_fail {wave::pulses $data 3.3} "*no vector dg*"
}

# ---- EDGES AND FREQUENCY ----

test "crossings interpolate with direction" {
    set crossings [wave::crossings {0 1 2 3} {0 2 2 0} 1.0]
    check {[llength $crossings] == 2} "count $crossings"
    check {[near [lindex $crossings 0 0] 0.5 1e-12] && [lindex $crossings 0 1] eq "rise"} "first $crossings"
    check {[near [lindex $crossings 1 0] 2.5 1e-12] && [lindex $crossings 1 1] eq "fall"} "second $crossings"
}

test "frequency of a 250 MHz square wave" {
    set pulses {}
    for {set n 0} {$n < 12} {incr n} { lappend pulses [list [expr {1e-9 + $n * 4e-9}] [expr {3e-9 + $n * 4e-9}]] }
    set points [synth::pulse_train $pulses 1.8 50e-12 60e-9]
    set times {}
    set values {}
    foreach {t v} $points { lappend times $t; lappend values $v }
    set f [wave::frequency $times $values 0.9]
    check {[near $f 250.0 0.01]} "got $f MHz"
}

test "frequency needs nine rising edges" {
    must_fail {wave::frequency {0 1 2 3} {0 1 0 1} 0.5} "*need 9*"
}

# ---- POWER ----

test "mean power of two supplies" {
    set times {0 1e-9 2e-9 3e-9}
    set vdd_current {-1e-3 -1e-3 -1e-3 -1e-3}
    set vddh_current {0 -2e-3 -2e-3 0}
    set power [wave::mean_power $times [list 1.8 $vdd_current 3.3 $vddh_current] 0 3e-9]
    # 1.8 mW plus 3.3 V times a mean of 2/3 * 2 mA
    check {[near $power [expr {1.8e-3 + 3.3 * 2e-3 * 2.0 / 3.0}] 1e-9]} "got $power"
}

test "power window inside the record" {
    set power [wave::mean_power {0 1e-9 2e-9} [list 1.0 {0 -2e-3 -4e-3}] 0.5e-9 1.5e-9]
    check {[near $power 2e-3 1e-12]} "got $power"
}

# ---- PULSES ----

test "known widths, overlaps and period" {
    set result [wave::pulses [synth::regular 12 $T $widths] 3.3]
    check {[dict get $result good_periods] == 8} "good [dict get $result good_periods]"
    check {[near [dict get $result period] $T 1e-13]} "period [dict get $result period]"
    foreach measured [dict get $result widths] expected $widths {
        check {[near $measured $expected 0.5e-12]} "width $measured, expected $expected"
    }
    check {[near [dict get $result spread] 25e-12 0.5e-12]} "spread [dict get $result spread]"
    set expected [list [expr {345e-12 - $T / 12}] 0 [expr {340e-12 - $T / 12}] [expr {336e-12 - $T / 12}] 0 0]
    foreach measured [dict get $result overlaps] value $expected {
        check {[near $measured $value 0.5e-12]} "overlaps [dict get $result overlaps], expected $expected"
    }
}

test "drain-gate overlaps on both edges" {
    set data [synth::regular 12 $T {330e-12 330e-12 330e-12 330e-12 330e-12} {0 0 0 0 0} 1e-9 8e-12 12e-12]
    set overlaps [dict get [wave::pulses $data 3.3] overlaps]
    check {[near [lindex $overlaps 4] 12e-12 0.5e-12]} "CG5-DG [lindex $overlaps 4]"
    check {[near [lindex $overlaps 5] 8e-12 0.5e-12]} "DG-CG1 [lindex $overlaps 5]"
}

test "worst overlap picked in either order" {
    set small [expr {$T / 12 + 5e-12}]
    set large [expr {$T / 12 + 15e-12}]
    set rows_up {}
    set rows_down {}
    for {set n 0} {$n < 12} {incr n} {
        lappend rows_up [list [expr {$n == 9 ? $large : $small}] 320e-12 320e-12 320e-12 320e-12]
        lappend rows_down [list [expr {$n == 3 ? $large : $small}] 320e-12 320e-12 320e-12 320e-12]
    }
    foreach rows [list $rows_up $rows_down] {
        set overlap [lindex [dict get [wave::pulses [synth::regular 12 $T $rows] 3.3] overlaps] 0]
        check {[near $overlap 15e-12 0.5e-12]} "got $overlap"
    }
}

test "spread picked in either order" {
    foreach order [list $widths [lreverse $widths]] {
        set spread [dict get [wave::pulses [synth::regular 12 $T $order] 3.3] spread]
        check {[near $spread 25e-12 0.5e-12]} "got $spread"
    }
}

test "swapped pulse order is not good" {
    set data [synth::regular 12 $T {330e-12 330e-12 330e-12 330e-12 330e-12} [list 0 [expr {$T / 6}] [expr {-$T / 6}] 0 0]]
    set good [dict get [wave::pulses $data 3.3] good_periods]
    check {$good == 0} "good $good"
}

test "drain gate low outside the pulses is not good" {
    set data [synth::regular 12 $T {330e-12 330e-12 330e-12 330e-12 330e-12} {0 0 0 0 0} 1e-9 -100e-12 0]
    set good [dict get [wave::pulses $data 3.3] good_periods]
    check {$good == 0} "good $good"
}

test "partial swing is not good" {
    set data [synth::regular 12 $T $widths]
    dict set data cg4 [lmap v [dict get $data cg4] {expr {$v * 0.85}}]
    set good [dict get [wave::pulses $data 3.3] good_periods]
    check {$good == 0} "good $good"
}

test "too few periods fail" {
    must_fail {wave::pulses [synth::regular 6 $T $widths] 3.3} "*need 10*"
}

# ---- WAKE ----

set limits [dict create width_min 293e-12 width_max 373e-12 overlap_max 30e-12 \
    period $T period_tol 0.025 runt 293e-12 settle 8e-9]
set even {330e-12 330e-12 330e-12 330e-12 330e-12}

test "wake time is the worst of the wakes" {
    # wakes at 5 ns and 150 ns, first pulses 30 and 28 ns later
    set data [synth::bursts $T [list [list 35e-9 20 $even] [list 178e-9 16 $even]] 250e-9]
    set result [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9}} $limits]
    check {[near [dict get $result wake] 30e-9 1e-12]} "wake [dict get $result wake]"
    check {[dict get $result runts] == 0} "runts [dict get $result runts]"
    check {[dict get $result gate_faults] == 0} "faults [dict get $result gate_faults]"
}

test "wake skips periods out of limits" {
    set rows [concat [lrepeat 2 {380e-12 330e-12 330e-12 330e-12 330e-12}] [lrepeat 14 $even]]
    set data [synth::bursts $T [list [list 35e-9 16 $rows]] 110e-9]
    set wake [dict get [wave::wake $data 3.3 {{0 5e-9}} $limits] wake]
    check {[near $wake [expr {30e-9 + 2 * $T}] 1e-12]} "wake $wake"
}

test "wake needs twelve good periods" {
    set data [synth::bursts $T [list [list 35e-9 11 $even]] 85e-9]
    set wake [dict get [wave::wake $data 3.3 {{0 5e-9}} $limits] wake]
    check {$wake == Inf} "wake $wake"
}

test "wrong period never wakes" {
    set data [synth::bursts 4.2e-9 [list [list 35e-9 16 $even]] 110e-9]
    set wake [dict get [wave::wake $data 3.3 {{0 5e-9}} [dict replace $limits]] wake]
    check {$wake == Inf} "wake $wake"
}

test "cut pulse at entry is a runt" {
    set data [synth::bursts $T [list [list 35e-9 20 $even] [list 178e-9 16 $even]] 250e-9 \
        [list [list cg3 [expr {35e-9 + 20 * $T + $T / 6}] [expr {35e-9 + 20 * $T + $T / 6 + 100e-12}]]]]
    set runts [dict get [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9}} $limits] runts]
    check {$runts == 1} "runts $runts"
}

test "drain-gate dip at entry is a runt" {
    # DG low for 100 ps, 1 ns after the last pulse of the first burst
    set data [synth::bursts $T [list [list 35e-9 20 $even] [list 178e-9 16 $even]] 250e-9 \
        {{dg 117e-9 117.1e-9}}]
    set result [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9}} $limits]
    check {[dict get $result runts] == 1} "runts [dict get $result runt_list]"
    check {[lindex [dict get $result runt_list] 0 0] eq "dg_low"} "runt [dict get $result runt_list]"
}

test "short drain-gate highs are runts, a full low is not" {
    # a 1.6 ns DG low 0.3 ns after CG5 falls leaves 0.3 ns and 0.43 ns of DG high
    set cg5_end [expr {35e-9 + 10 * $T + 4 * $T / 12 + 330e-12}]
    set data [synth::bursts $T [list [list 35e-9 20 $even] [list 178e-9 16 $even]] 250e-9 \
        [list [list dg [expr {$cg5_end + 0.3e-9}] [expr {$cg5_end + 1.9e-9}]]]]
    set runts [dict get [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9}} $limits] runt_list]
    check {[llength $runts] == 2 && [lsort -unique [lmap runt $runts {lindex $runt 0}]] eq "dg"} "runts $runts"
}

test "gates are judged from en_h's fall when it is given" {
    # CG2 high 1 ns after en falls: inside settle, but after en_h fell
    set data [synth::bursts $T [list [list 35e-9 20 $even] [list 178e-9 16 $even]] 250e-9 \
        {{cg2 119e-9 119.5e-9}}]
    set without [dict get [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9}} $limits] gate_faults]
    set with [dict get [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9 118.5e-9}} $limits] gate_faults]
    check {$without == 0 && $with == 1} "faults $without without en_h, $with with it"
}

test "gate left high in power-down is a fault" {
    set data [synth::bursts $T [list [list 35e-9 20 $even] [list 178e-9 16 $even]] 250e-9 \
        {{dg 130e-9 131e-9}}]
    set faults [dict get [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9}} $limits] gate_faults]
    check {$faults == 1} "faults $faults"
}

test "collection gate high in power-down is a fault" {
    set data [synth::bursts $T [list [list 35e-9 20 $even] [list 178e-9 16 $even]] 250e-9 \
        {{cg2 3e-9 4e-9}}]
    set result [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9}} [dict replace $limits settle 1e-9]]
    check {[dict get $result gate_faults] == 1} "faults [dict get $result gate_faults]"
}

test "release edge itself is not a fault" {
    # the window must stop short of the first released CG1 rise, not at its mid-point
    set data [synth::bursts $T [list [list 35e-9 20 $even] [list 178e-9 16 $even]] 250e-9]
    set faults [dict get [wave::wake $data 3.3 {{0 5e-9} {118e-9 150e-9}} $limits] gate_faults]
    check {$faults == 0} "faults $faults"
}

test "interpolated value inside a step" {
    check {[near [wave::value_at {0 1 2} {0 2 4} 1.5] 3.0 1e-12]} "value [wave::value_at {0 1 2} {0 2 4} 1.5]"
}
