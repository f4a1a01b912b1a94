namespace eval synth {}

# Piecewise-linear value of breakpoints {t v t v ...} at time.
proc synth::value_at {points time} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    if {$time <= $t0} { return $v0 }
    foreach {t v} [lrange $points 2 end] {
        if {$time <= $t} {
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $v0
}

# Trapezoid pulses on a low level: each pulse is {start end} at mid-swing, with
# linear edges of edge seconds from 0 to swing, so the 50% crossings fall exactly
# at start and end.
proc synth::pulse_train {pulses swing edge stop {high_base 0}} {
    set low [expr {$high_base ? $swing : 0.0}]
    set high [expr {$high_base ? 0.0 : $swing}]
    set points [list 0.0 $low]
    foreach pulse $pulses {
        lassign $pulse start end
        lappend points [expr {$start - 0.5 * $edge}] $low [expr {$start + 0.5 * $edge}] $high
        lappend points [expr {$end - 0.5 * $edge}] $high [expr {$end + 0.5 * $edge}] $low
    }
    lappend points $stop $low
    return $points
}

# A record of cg1..cg5 and dg. pulses is a dict gate -> list of {start end}; for dg
# the intervals are its low times.
proc synth::record {pulses swing edge stop} {
    set signals [dict create]
    set grid {}
    dict for {gate list} $pulses {
        set points [pulse_train $list $swing $edge $stop [expr {$gate eq "dg"}]]
        dict set signals $gate $points
        foreach {t v} $points { lappend grid $t }
    }
    set grid [lsort -real -unique $grid]
    set data [dict create time $grid]
    dict for {gate points} $signals {
        set values {}
        foreach time $grid { lappend values [value_at $points $time] }
        dict set data $gate $values
    }
    return $data
}

# Regular gate pulses: period, per-gate widths (one list of five, or one such list
# per period), per-gate start shifts from k*T/12, and the drain gate's low interval
# from CG1's start plus dg_late to CG5's end minus dg_early.
proc synth::regular {count period widths {shifts {0 0 0 0 0}} {first 1e-9} {dg_late 0} {dg_early 0}} {
    if {[llength [lindex $widths 0]] == 1} {
        set widths [lrepeat $count $widths]
    }
    set pulses [dict create cg1 {} cg2 {} cg3 {} cg4 {} cg5 {} dg {}]
    for {set n 0} {$n < $count} {incr n} {
        set base [expr {$first + $n * $period}]
        foreach k {1 2 3 4 5} width [lindex $widths $n] shift $shifts {
            set start [expr {$base + ($k - 1) * $period / 12.0 + $shift}]
            dict lappend pulses cg$k [list $start [expr {$start + $width}]]
            if {$k == 1} { set low_start [expr {$start + $dg_late}] }
            if {$k == 5} { set low_end [expr {$start + $width - $dg_early}] }
        }
        dict lappend pulses dg [list $low_start $low_end]
    }
    return [record $pulses 3.3 40e-12 [expr {$first + ($count + 1) * $period}]]
}

# Bursts of regular pulses: bursts is a list of {first count widths}; gates are
# parked (CG low, DG high) between them.
proc synth::bursts {period bursts stop {cuts {}}} {
    set pulses [dict create cg1 {} cg2 {} cg3 {} cg4 {} cg5 {} dg {}]
    foreach burst $bursts {
        lassign $burst first count widths
        if {[llength [lindex $widths 0]] == 1} {
            set widths [lrepeat $count $widths]
        }
        for {set n 0} {$n < $count} {incr n} {
            set base [expr {$first + $n * $period}]
            foreach k {1 2 3 4 5} width [lindex $widths $n] {
                set start [expr {$base + ($k - 1) * $period / 12.0}]
                dict lappend pulses cg$k [list $start [expr {$start + $width}]]
                if {$k == 1} { set low_start $start }
                if {$k == 5} { set low_end [expr {$start + $width}] }
            }
            dict lappend pulses dg [list $low_start $low_end]
        }
    }
    foreach cut $cuts {
        lassign $cut gate start end
        dict lappend pulses $gate [list $start $end]
    }
    dict for {gate list} $pulses {
        dict set pulses $gate [lsort -real -index 0 $list]
    }
    return [record $pulses 3.3 40e-12 $stop]
}
