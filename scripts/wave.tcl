package require Tcl 8.6
package require math::statistics

namespace eval wave {
    namespace export read crossings highs frequency pulses mean_power
}

# ---- READING ----

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# a header line of names, then one row of numbers per time point.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "wave: $path has no header of vector names"
    }
    set columns [llength $names]
    set data [dict create]
    foreach name $names { dict set data $name {} }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "wave: $path line $number has [llength $values] fields, expected $columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "wave: $path line $number field $name is not a number: $value"
            }
            dict lappend data $name $value
        }
    }

    set previous -Inf
    foreach time [dict get $data [lindex $names 0]] {
        if {$time < $previous} {
            error "wave: $path time goes backwards at $time"
        }
        set previous $time
    }
    dict set data time [dict get $data [lindex $names 0]]
    return $data
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no vector $name (have [dict keys $data])"
    }
    return [dict get $data $name]
}

# ---- EDGES ----

# Times where v crosses level, linearly interpolated, each as {time rise|fall}.
proc wave::crossings {times values level} {
    if {[llength $times] != [llength $values]} {
        error "wave: time and value lists differ in length"
    }
    set result {}
    set above [expr {[lindex $values 0] > $level}]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set now [expr {$v > $level}]
        if {$now != $above} {
            set time [expr {$t0 + ($level - $v0) * ($t - $t0) / double($v - $v0)}]
            lappend result [list $time [expr {$now ? "rise" : "fall"}]]
            set above $now
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

proc wave::edges {times values level direction} {
    set result {}
    foreach crossing [crossings $times $values $level] {
        if {[lindex $crossing 1] eq $direction} {
            lappend result [lindex $crossing 0]
        }
    }
    return $result
}

# Intervals {start end} where v is above level, clipped to the record.
proc wave::highs {times values level} {
    set result {}
    set start [expr {[lindex $values 0] > $level ? [lindex $times 0] : ""}]
    foreach crossing [crossings $times $values $level] {
        lassign $crossing time direction
        if {$direction eq "rise"} {
            set start $time
        } else {
            lappend result [list $start $time]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend result [list $start [lindex $times end]]
    }
    return $result
}

# ---- FREQUENCY ----

# Frequency in MHz from the last count periods between rising crossings.
proc wave::frequency {times values level {count 8}} {
    set rises [edges $times $values $level rise]
    if {[llength $rises] < $count + 1} {
        error "wave: [llength $rises] rising edges, need [expr {$count + 1}]"
    }
    set first [lindex $rises end-$count]
    set last [lindex $rises end]
    return [expr {1e-6 * $count / ($last - $first)}]
}

# ---- POWER ----

# Mean of sum(-v*i) over [from, to] by trapezoids; sources report current into their + node.
proc wave::mean_power {times supplies from to} {
    if {$to <= $from} {
        error "wave: empty power window"
    }
    set energy 0.0
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set ta [lindex $times [expr {$k - 1}]]
        set tb [lindex $times $k]
        if {$tb <= $from || $ta >= $to} continue
        set power_a 0.0
        set power_b 0.0
        foreach {voltage currents} $supplies {
            set power_a [expr {$power_a - $voltage * [lindex $currents [expr {$k - 1}]]}]
            set power_b [expr {$power_b - $voltage * [lindex $currents $k]}]
        }
        set lo [expr {max($ta, $from)}]
        set hi [expr {min($tb, $to)}]
        set slope [expr {($power_b - $power_a) / ($tb - $ta)}]
        set pa [expr {$power_a + $slope * ($lo - $ta)}]
        set pb [expr {$power_a + $slope * ($hi - $ta)}]
        set energy [expr {$energy + 0.5 * ($pa + $pb) * ($hi - $lo)}]
    }
    return [expr {$energy / ($to - $from)}]
}

# ---- PULSES ----

# One period of the gate outputs in [from, to]: each CG pulses once, in order,
# DG is low only inside the span of the CG pulses (within slack), and every
# output passes 10% and 90% of vddh. Returns ok, the five widths and the six
# neighbour overlaps (0 when a pair is never high together).
proc wave::judge_period {times values highs from to vddh slack} {
    upvar 1 $values v $highs high
    set ok 1
    set widths {}
    set previous_rise -Inf
    set span_start Inf
    set span_end -Inf

    # one pulse a gate, in order
    foreach gate {cg1 cg2 cg3 cg4 cg5} {
        set inside [intervals_within $high($gate) $from $to]
        if {[llength $inside] != 1} {
            set ok 0
            lappend widths ""
            continue
        }
        lassign [lindex $inside 0] rise fall
        if {$rise <= $from || $fall >= $to || $rise <= $previous_rise} {
            set ok 0
        }
        set previous_rise $rise
        set span_start [expr {min($span_start, $rise)}]
        set span_end [expr {max($span_end, $fall)}]
        lappend widths [expr {$fall - $rise}]
    }

    # drain gate low only inside the collection-gate span
    set lows [complement [intervals_within $high(dg) $from $to] $from $to]
    if {[llength $lows] != 1} {
        set ok 0
    } else {
        lassign [lindex $lows 0] low_start low_end
        if {$low_start <= $from || $low_end >= $to
                || $low_start < $span_start - $slack || $low_end > $span_end + $slack} {
            set ok 0
        }
    }

    # full swing
    foreach gate {cg1 cg2 cg3 cg4 cg5 dg} {
        lassign [extremes $times $v($gate) $from $to] low top
        if {$low > 0.1 * $vddh || $top < 0.9 * $vddh} {
            set ok 0
        }
    }

    set overlaps {}
    foreach {first second} {cg1 cg2 cg2 cg3 cg3 cg4 cg4 cg5 cg5 dg dg cg1} {
        lappend overlaps [longest_overlap \
            [intervals_within $high($first) $from $to] \
            [intervals_within $high($second) $from $to]]
    }
    return [list $ok $widths $overlaps]
}

proc wave::gate_highs {data vddh valuesName highsName} {
    upvar 1 $valuesName v $highsName high
    set times [column $data time]
    foreach gate {cg1 cg2 cg3 cg4 cg5 dg} {
        set v($gate) [column $data $gate]
        set high($gate) [highs $times $v($gate) [expr {0.5 * $vddh}]]
    }
    return $times
}

# Judges the last count periods. Periods start a quarter period before each CG1
# rise, inside the drain-gate window, so every edge of one period falls inside it.
proc wave::pulses {data vddh {count 8} {slack 40e-12}} {
    set times [gate_highs $data $vddh v high]
    set rises [edges $times $v(cg1) [expr {0.5 * $vddh}] rise]
    if {[llength $rises] < $count + 2} {
        error "wave: [llength $rises] CG1 pulses, need [expr {$count + 2}]"
    }
    set anchors [lrange $rises end-[expr {$count + 1}] end-1]
    set period [expr {([lindex $anchors end] - [lindex $anchors 0]) / double($count)}]
    set quarter [expr {0.25 * $period}]

    set good 0
    set sums {0.0 0.0 0.0 0.0 0.0}
    set counts {0 0 0 0 0}
    set overlaps {0.0 0.0 0.0 0.0 0.0 0.0}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {[lindex $anchors $k] - $quarter}]
        set to [expr {[lindex $anchors [expr {$k + 1}]] - $quarter}]
        lassign [judge_period $times v high $from $to $vddh $slack] ok widths pair_overlaps
        incr good $ok
        foreach index {0 1 2 3 4} width $widths {
            if {$width eq ""} continue
            lset sums $index [expr {[lindex $sums $index] + $width}]
            lset counts $index [expr {[lindex $counts $index] + 1}]
        }
        foreach index {0 1 2 3 4 5} overlap $pair_overlaps {
            lset overlaps $index [expr {max([lindex $overlaps $index], $overlap)}]
        }
    }

    set means {}
    foreach sum $sums number $counts {
        lappend means [expr {$number ? $sum / $number : 0.0}]
    }
    return [dict create \
        good_periods $good \
        period $period \
        from [expr {[lindex $anchors 0] - $quarter}] \
        to [expr {[lindex $anchors end] - $quarter}] \
        widths $means \
        spread [expr {[::tcl::mathfunc::max {*}$means] - [::tcl::mathfunc::min {*}$means]}] \
        overlaps $overlaps]
}

# ---- WAKE ----

# Judges a record with power-down intervals. downs is a list of {fall rise} times
# of en at VDD/2, each with an optional third time, en_h's fall, from which the
# gates must be parked; without it they are judged from settle after en falls.
# The record must end at least 12 periods after the last rise.
# limits is a dict: width_min width_max overlap_max period period_tol runt settle.
# Returns wake (worst time from en rising to the first CG1 rise after which every
# period is good and in limits), runts and gate_faults. A runt is a pulse cut short
# anywhere: a CG high under runt, a DG high under 7 runt or a DG low under 5 runt,
# each listed in runt_list with gate (dg_low for a DG low), start and width.
# gate_faults counts power-down intervals in which a CG left 10% or DG left 90% of
# vddh, up to one twelfth of a period before the first CG1 rise after en rises,
# which leaves the release edge itself to the runt count.
proc wave::wake {data vddh downs limits {slack 40e-12}} {
    set times [gate_highs $data $vddh v high]
    set half [expr {0.5 * $vddh}]
    set rises [edges $times $v(cg1) $half rise]
    foreach key {width_min width_max overlap_max period period_tol runt settle} {
        set $key [dict get $limits $key]
    }
    set quarter [expr {0.25 * $period}]

    set runts {}
    set first [lindex $times 0]
    set last [lindex $times end]
    set dg_lows [complement $high(dg) $first $last]
    foreach {gate intervals least} [list cg1 $high(cg1) $runt cg2 $high(cg2) $runt \
            cg3 $high(cg3) $runt cg4 $high(cg4) $runt cg5 $high(cg5) $runt \
            dg $high(dg) [expr {7 * $runt}] dg_low $dg_lows [expr {5 * $runt}]] {
        foreach interval $intervals {
            lassign $interval start end
            if {$start == $first || $end == $last} continue
            if {$end - $start < $least} {
                lappend runts [list $gate $start [expr {$end - $start}]]
            }
        }
    }

    set worst -Inf
    set faults 0
    set count [llength $downs]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $downs $index] fall rise parked_from
        if {$parked_from eq ""} {
            set parked_from [expr {$fall + $settle}]
        }
        set next_fall [expr {$index + 1 < $count ? [lindex $downs [expr {$index + 1}] 0] : [lindex $times end]}]

        # anchors of this run
        set anchors {}
        foreach time $rises {
            if {$time > $rise && $time < $next_fall} { lappend anchors $time }
        }
        set first_release [expr {[llength $anchors] ? [lindex $anchors 0] : $next_fall}]
        set parked_end [expr {$first_release - $period / 12.0}]

        # gates parked while powered down
        if {$fall >= [lindex $times 0]} {
            lassign [extremes_all $times v {cg1 cg2 cg3 cg4 cg5} $parked_from $parked_end] low top
            lassign [extremes $times $v(dg) $parked_from $parked_end] dg_low dg_top
            if {$top > 0.1 * $vddh || $dg_low < 0.9 * $vddh} {
                incr faults
            }
        }

        # last bad period of this run
        set periods [expr {[llength $anchors] - 1}]
        set start_index ""
        for {set k [expr {$periods - 1}]} {$k >= 0} {incr k -1} {
            set from [expr {[lindex $anchors $k] - $quarter}]
            set to [expr {[lindex $anchors [expr {$k + 1}]] - $quarter}]
            set length [expr {[lindex $anchors [expr {$k + 1}]] - [lindex $anchors $k]}]
            lassign [judge_period $times v high $from $to $vddh $slack] ok widths overlaps
            foreach width $widths {
                if {$width eq "" || $width < $width_min || $width > $width_max} { set ok 0 }
            }
            foreach overlap $overlaps {
                if {$overlap > $overlap_max} { set ok 0 }
            }
            if {abs($length / $period - 1.0) > $period_tol} { set ok 0 }
            if {!$ok} break
            set start_index $k
        }
        if {$start_index eq "" || $periods - $start_index < 12} {
            set worst Inf
            continue
        }
        set worst [expr {max($worst, [lindex $anchors $start_index] - $rise)}]
    }
    return [dict create wake $worst runts [llength $runts] runt_list $runts gate_faults $faults]
}

proc wave::extremes_all {times valuesName gates from to} {
    upvar 1 $valuesName v
    set low Inf
    set top -Inf
    foreach gate $gates {
        lassign [extremes $times $v($gate) $from $to] a b
        set low [expr {min($low, $a)}]
        set top [expr {max($top, $b)}]
    }
    return [list $low $top]
}

# High intervals clipped to [from, to], dropping those outside.
proc wave::intervals_within {intervals from to} {
    set result {}
    foreach interval $intervals {
        lassign $interval start end
        if {$end <= $from || $start >= $to} continue
        lappend result [list [expr {max($start, $from)}] [expr {min($end, $to)}]]
    }
    return $result
}

proc wave::complement {intervals from to} {
    set result {}
    set cursor $from
    foreach interval $intervals {
        lassign $interval start end
        if {$start > $cursor} {
            lappend result [list $cursor $start]
        }
        set cursor [expr {max($cursor, $end)}]
    }
    if {$cursor < $to} {
        lappend result [list $cursor $to]
    }
    return $result
}

proc wave::longest_overlap {first second} {
    set longest 0.0
    foreach a $first {
        foreach b $second {
            set length [expr {min([lindex $a 1], [lindex $b 1]) - max([lindex $a 0], [lindex $b 0])}]
            if {$length > $longest} {
                set longest $length
            }
        }
    }
    return $longest
}

proc wave::extremes {times values from to} {
    set low Inf
    set high -Inf
    foreach edge [list $from $to] {
        set value [value_at $times $values $edge]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    foreach t $times v $values {
        if {$t < $from || $t > $to} continue
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    return [list $low $high]
}

# Linear interpolation of the record at time; outside it, the end value.
proc wave::value_at {times values time} {
    if {$time <= [lindex $times 0]} { return [lindex $values 0] }
    if {$time >= [lindex $times end]} { return [lindex $values end] }
    set index [lsearch -real -sorted -bisect $times $time]
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

package provide sictap_wave 1.0
