#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corebench.tcl]

namespace eval model {
    # the order of the parameter file
    variable names {
        tail_base_ua tail_bit0_ua tail_bit1_ua tail_bit2_ua tail_bit3_ua tail_bit4_ua tail_bit5_ua
        tail_droop_per_ua k_mhz_per_ua t_fixed_ns tangent_ua bend_per_ns curl_per_ns2
        vdd_fit temp_fit supply_per_v temp_per_c
        cg_rise_ns cg_fall_ns dg_fall_ns dg_rise_ns
    }
    variable ring_fit_codes {0 21 42 62}
    variable supply_step 0.05
    variable temp_step 10.0
}

# ---- TAIL CURRENT LAW ----

# Tail current (uA) at code, I = I0 + S / (1 + g S), with S the sum of the selected
# bit currents and g the droop of the tail node. The model's tail_ua is the same law.
proc model::tail_ua {parameters code} {
    set sum 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            set sum [expr {$sum + [dict get $parameters tail_bit${bit}_ua]}]
        }
    }
    return [expr {[dict get $parameters tail_base_ua] + $sum / (1.0 + [dict get $parameters tail_droop_per_ua] * $sum)}]
}

# Tail parameters from the currents (uA) at codes 0, 1, 2, 4, 8, 16, 32 and 63. Each
# single bit is measured under its own droop, so the bit currents and the droop g are
# solved together, with g set by code 63.
proc model::tail_fit {currents} {
    foreach code {0 1 2 4 8 16 32 63} {
        if {![dict exists $currents $code]} {
            error "model: no tail current at code $code"
        }
    }
    set base [dict get $currents 0]
    set full [expr {[dict get $currents 63] - $base}]
    if {$full <= 0.0} {
        error "model: code 63 gives no more tail current than code 0"
    }
    set steps {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend steps [expr {[dict get $currents [expr {1 << $bit}]] - $base}]
    }
    set droop 0.0
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set sum 0.0
        foreach step $steps {
            set sum [expr {$sum + $step / (1.0 - $droop * $step)}]
        }
        set next [expr {($sum / $full - 1.0) / $sum}]
        set change [expr {abs($next - $droop)}]
        set droop $next
        if {$change < 1e-15} break
    }
    if {$change >= 1e-15} {
        error "model: the droop fit does not converge"
    }
    set parameters [dict create tail_base_ua $base tail_droop_per_ua $droop]
    for {set bit 0} {$bit < 6} {incr bit} {
        set step [lindex $steps $bit]
        dict set parameters tail_bit${bit}_ua [expr {$step / (1.0 - $droop * $step)}]
    }
    return $parameters
}

# Smallest tail-current step over the 63 code steps, in units of I(1) - I(0).
proc model::dnl_min_lsb {parameters} {
    set unit [expr {[tail_ua $parameters 1] - [tail_ua $parameters 0]}]
    if {$unit <= 0.0} {
        error "model: bit 0 adds no tail current"
    }
    set least Inf
    for {set code 0} {$code < 63} {incr code} {
        set step [expr {([tail_ua $parameters [expr {$code + 1}]] - [tail_ua $parameters $code]) / $unit}]
        set least [expr {min($least, $step)}]
    }
    return $least
}

# ---- FREQUENCY LAW ----

# Period (ns) from the starved delay d = 1/(k I): the tangent t_fixed + d at the tail
# current tangent_ua, plus the bend away from it in powers of e = d - d(tangent_ua),
# 1/f = t_fixed + d + bend e^2 + curl e^3, times the supply and temperature terms, as in the model.
proc model::frequency_mhz {parameters code vdd temp} {
    set k [dict get $parameters k_mhz_per_ua]
    set starved [expr {1000.0 / ($k * [tail_ua $parameters $code])}]
    set away [expr {$starved - 1000.0 / ($k * [dict get $parameters tangent_ua])}]
    set period [expr {[dict get $parameters t_fixed_ns] + $starved
        + [dict get $parameters bend_per_ns] * $away ** 2
        + [dict get $parameters curl_per_ns2] * $away ** 3}]
    set drift [expr {[dict get $parameters supply_per_v] * ($vdd - [dict get $parameters vdd_fit])
        + [dict get $parameters temp_per_c] * ($temp - [dict get $parameters temp_fit])}]
    return [expr {1000.0 / $period * exp($drift)}]
}

# Solves the square system rows x = right by elimination with partial pivoting.
proc model::solve {rows right} {
    set size [llength $rows]
    for {set i 0} {$i < $size} {incr i} {
        lset rows $i [concat [lindex $rows $i] [lindex $right $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0.0} {
            error "model: the ring fit is singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            set reduced {}
            foreach value [lindex $rows $row] top [lindex $rows $column] {
                lappend reduced [expr {$value - $factor * $top}]
            }
            lset rows $row $reduced
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $rows $i $size] / [lindex $rows $i $i]}]
    }
    return $solution
}

# t_fixed, k, bend and curl from the ring at four codes (a dict of frequencies in MHz).
# The tangent sits at the mean of u = 1000/I over the fit codes. The period is linear
# in 1, v, v^2 and v^3 with v = u - u(tangent), and the four terms follow from the
# coefficients.
proc model::ring_fit {parameters frequencies} {
    if {[dict size $frequencies] != 4} {
        error "model: the ring is fitted at four distinct codes, not at [dict keys $frequencies]"
    }
    set center 0.0
    dict for {code f} $frequencies {
        if {![string is double -strict $f] || $f <= 0.0} {
            error "model: the ring does not run at code $code"
        }
        set center [expr {$center + 250.0 / [tail_ua $parameters $code]}]
    }
    set rows {}
    set periods {}
    dict for {code f} $frequencies {
        set v [expr {1000.0 / [tail_ua $parameters $code] - $center}]
        lappend rows [list 1.0 $v [expr {$v ** 2}] [expr {$v ** 3}]]
        lappend periods [expr {1000.0 / $f}]
    }
    lassign [solve $rows $periods] middle slope square cube
    if {$slope <= 0.0} {
        error "model: the ring is no faster at the higher tail current"
    }
    set k [expr {1.0 / $slope}]
    dict set parameters k_mhz_per_ua $k
    dict set parameters t_fixed_ns [expr {$middle - $center * $slope}]
    dict set parameters tangent_ua [expr {1000.0 / $center}]
    dict set parameters bend_per_ns [expr {$square * $k ** 2}]
    dict set parameters curl_per_ns2 [expr {$cube * $k ** 3}]

    # the law must rise with the code over the whole range
    for {set code 0} {$code < 64} {incr code} {
        set away [expr {1000.0 / ($k * [tail_ua $parameters $code]) - $center / $k}]
        set rise [expr {1.0 + 2.0 * [dict get $parameters bend_per_ns] * $away
            + 3.0 * [dict get $parameters curl_per_ns2] * $away ** 2}]
        if {$rise <= 0.0} {
            error "model: the fitted period does not fall with the tail current at code $code"
        }
    }
    return $parameters
}

# Fit codes with the code moved off them, one step toward mid-range.
proc model::fit_codes {fit code} {
    set moved {}
    foreach probe $fit {
        if {$probe == $code} {
            set probe [expr {$probe < 32 ? $probe + 1 : $probe - 1}]
        }
        lappend moved $probe
    }
    if {[llength [lsort -unique $moved]] != [llength $moved]} {
        error "model: moving the fit codes off code $code makes two of them equal"
    }
    return $moved
}

# The fit code nearest to code.
proc model::nearest {fit code} {
    set best [lindex $fit 0]
    foreach probe $fit {
        if {abs($probe - $code) < abs($best - $code)} {
            set best $probe
        }
    }
    return $best
}

# Supply and temperature steps taken toward the middle of the operating range.
proc model::step_toward {value middle step} {
    return [expr {$value > $middle ? $value - $step : $value + $step}]
}

# ---- BLOCK SIMULATIONS ----

proc model::blocks_open {dir} {
    set deck [file join $dir model_blocks.sp]
    session::deck $deck "* model parameters: tail bias and gate path" \
        {spice/tailbias.spice spice/pulsegen.spice} {benches/drivers.cir benches/model_blocks.cir}
    set blocks [session::open $deck [file join $dir ngspice_blocks.log]]
    session::run $blocks "set numdgt=12"
    return $blocks
}

# Replica tail current (uA) at code from an operating point. The code sources of the
# bench drivers are set directly, so no reset reloads the deck, and the code pins are
# read back to check them.
proc model::tail_current {blocks code vdd} {
    set commands {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? 0.0 : $vdd}]
        lappend commands "alter vbit$bit $level"
    }
    lappend commands op "print i(vreplica) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)"
    set values [dict create]
    foreach line [session::run $blocks [join $commands \n]] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        if {![dict exists $values v(c$bit)]} {
            error "model: no level of c$bit at code $code"
        }
        set expected [expr {(($code >> $bit) & 1) ? $vdd : 0.0}]
        if {abs([dict get $values v(c$bit)] - $expected) > 0.1 * $vdd} {
            error "model: c$bit at [dict get $values v(c$bit)] V at code $code"
        }
    }
    if {![dict exists $values i(vreplica)]} {
        error "model: no replica current at code $code"
    }
    set current [expr {1e6 * [dict get $values i(vreplica)]}]
    if {$current <= 0.0} {
        error "model: replica current $current uA at code $code"
    }
    return $current
}

# Delays (ns) from the 1.8 V phases at VDD/2 to the gate edges at VDDH/2, in the
# second period of the record.
proc model::path_delays {blocks dir vdd vddh} {
    set vectors {}
    foreach k {0 1 2 3 4 5} { lappend vectors v(phase_p$k) }
    foreach gate {cg1 cg2 cg3 cg4 cg5 dg} { lappend vectors v($gate) }
    session::run $blocks "save [join $vectors { }]\ntran 5p 10n 0 5p"
    set path [file join $dir path.dat]
    session::write $blocks $path [join $vectors { }]
    set data [wave::read $path]
    set times [dict get $data time]

    set starts [wave::edges $times [wave::column $data v(phase_p0)] [expr {$vdd / 2.0}] rise]
    if {[llength $starts] < 2} {
        error "model: the path record holds [llength $starts] periods"
    }
    set from [expr {[lindex $starts 1] - 1e-12}]
    foreach k {0 1 2 3 4 5} {
        set phase($k) [after_time [wave::edges $times [wave::column $data v(phase_p$k)] [expr {$vdd / 2.0}] rise] $from phase_p$k]
    }
    set half [expr {$vddh / 2.0}]
    foreach gate {cg1 cg2 cg3 cg4 cg5 dg} {
        set rises($gate) [wave::edges $times [wave::column $data v($gate)] $half rise]
        set falls($gate) [wave::edges $times [wave::column $data v($gate)] $half fall]
    }

    set rise_sum 0.0
    set fall_sum 0.0
    for {set k 1} {$k <= 5} {incr k} {
        set previous $phase([expr {$k - 1}])
        set rise_sum [expr {$rise_sum + [after_time $rises(cg$k) $previous cg$k] - $previous}]
        set fall_sum [expr {$fall_sum + [after_time $falls(cg$k) $phase($k) cg$k] - $phase($k)}]
    }
    set delays [dict create \
        cg_rise_ns [expr {1e9 * $rise_sum / 5.0}] \
        cg_fall_ns [expr {1e9 * $fall_sum / 5.0}] \
        dg_fall_ns [expr {1e9 * ([after_time $falls(dg) $phase(0) dg] - $phase(0))}] \
        dg_rise_ns [expr {1e9 * ([after_time $rises(dg) $phase(5) dg] - $phase(5))}]]
    dict for {name delay} $delays {
        if {$delay <= 0.0 || $delay > 2.0} {
            error "model: $name of $delay ns"
        }
    }
    return $delays
}

proc model::after_time {times time name} {
    foreach candidate $times {
        if {$candidate > $time} {
            return $candidate
        }
    }
    error "model: no edge of $name after [format %.3f [expr {1e9 * $time}]] ns"
}

# ---- RING ----

# Ring frequency (MHz) at code with the supply or the temperature moved, as
# core::ring_frequency runs it. The temperature must be set after the reset, which
# restores the header's, and ngspice's own report of it is checked. The supply goes
# back to the corner's afterwards.
proc model::ring_moved {code vdd temp} {
    set spice [core::get spice]
    set commands [list "alterparam code=$code" "alterparam vdd=$vdd" reset]
    if {$temp ne ""} {
        lappend commands "option temp=$temp"
    }
    lappend commands "save v(ring_clk) v(vdd)" "tran 20p 65n 0 20p"
    set lines [session::run $spice [join $commands \n]]
    if {$temp ne ""} {
        set seen ""
        foreach line $lines {
            regexp {TEMP\s*=\s*([-0-9.eE+]+)} $line -> seen
        }
        if {$seen eq "" || abs($seen - $temp) > 1e-6} {
            error "model: ngspice ran at '$seen' C, not $temp C"
        }
    }
    set path [file join [core::get dir] run.dat]
    session::write $spice $path {v(ring_clk) v(vdd)}
    session::run $spice "alterparam vdd=[core::get vdd]"
    set data [wave::read $path]
    if {abs([lindex [dict get $data v(vdd)] end] - $vdd) > 1e-6} {
        error "model: the supply ran at [lindex [dict get $data v(vdd)] end] V, not $vdd V"
    }
    return [wave::frequency [dict get $data time] [dict get $data v(ring_clk)] [expr {$vdd / 2.0}] 4]
}

proc model::ring_at {code} {
    variable measured
    if {![dict exists $measured $code]} {
        set f [core::ring_frequency $code]
        if {$f <= 0.0} {
            error "model: the ring does not run at code $code"
        }
        dict set measured $code $f
    }
    return [dict get $measured $code]
}

# ---- SEARCH ON THE MODEL ----

proc model::write_parameters {path parameters} {
    variable names
    set channel [open $path w]
    foreach name $names {
        puts $channel [format "%s %.9g" $name [dict get $parameters $name]]
    }
    close $channel
}

proc model::search {image path vdd temp} {
    set output [exec vvp -n $image +params=$path +vdd=$vdd +temp=$temp 2>@1]
    foreach line [split $output \n] {
        if {[regexp {^RESULT code (\d+) done (\d) error (\d) busy (\d) model_mhz (\S+)$} $line -> code done fault busy f]} {
            if {!$done || $fault} {
                error "model: the search on the model ended with done $done and error $fault"
            }
            return [list $code $f]
        }
    }
    error "model: the search on the model gave no result: [lrange [split $output \n] end-3 end]"
}

# ---- BENCH ----

proc model::main {} {
    global env
    variable names
    variable ring_fit_codes
    variable supply_step
    variable temp_step
    variable measured [dict create]

    if {![info exists env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set temp $env(SIGNOFF_TEMP)
    core::start model "model bench: ring and tail bias" benches/trim.cir 0
    set dir [core::get dir]
    set vdd [core::get vdd]

    # search on the model
    set image [file join $dir model_tb.vvp]
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    exec iverilog -g2012 -o $image benches/model_tb.sv rtl/sictap_model.sv rtl/sictap_trim.sv \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] 2>@1

    # tail bias and gate path
    set blocks [blocks_open $dir]
    set currents [dict create]
    foreach code {0 1 2 4 8 16 32 63} {
        dict set currents $code [tail_current $blocks $code $vdd]
    }
    set parameters [tail_fit $currents]
    set parameters [dict merge $parameters [path_delays $blocks $dir $vdd [core::get vddh]]]
    session::close $blocks
    dict set parameters vdd_fit $vdd
    dict set parameters temp_fit $temp
    dict set parameters supply_per_v 0.0
    dict set parameters temp_per_c 0.0
    foreach code {0 1 2 4 8 16 32 63} {
        puts [format "tail current at code %2d: %.3f uA" $code [dict get $currents $code]]
    }

    # ring at fixed codes
    # A fit code that the search lands on is moved and the ring fitted again, so the
    # compared code is never one the law was fitted at.
    set path [file join $dir model.params]
    set fit $ring_fit_codes
    set settled 0
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        set frequencies [dict create]
        foreach probe $fit {
            dict set frequencies $probe [ring_at $probe]
        }
        set parameters [ring_fit $parameters $frequencies]
        write_parameters $path $parameters
        lassign [search $image $path $vdd $temp] code model_mhz
        puts "search on the fit at codes [join $fit {, }]: code $code"
        if {$code ni $fit} {
            set settled 1
            break
        }
        set fit [fit_codes $fit $code]
    }
    if {!$settled} {
        error "model: the search keeps landing on a fit code"
    }

    # supply and temperature terms
    # Taken at the fit code nearest the code found. Both vanish at the corner's own
    # point, so the search above stands.
    set anchor [nearest $fit $code]
    set base [ring_at $anchor]
    set supply [step_toward $vdd 1.8 $supply_step]
    set warm [step_toward $temp 27.0 $temp_step]
    dict set parameters supply_per_v [expr {log([ring_moved $anchor $supply ""] / $base) / ($supply - $vdd)}]
    dict set parameters temp_per_c [expr {log([ring_moved $anchor $vdd $warm] / $base) / ($warm - $temp)}]
    write_parameters $path $parameters

    # transistors at the code found
    set transistor_mhz [ring_at $code]
    core::finish

    # ---- REPORT ----
    foreach name $names {
        puts [format "parameter %s %.6g" $name [dict get $parameters $name]]
    }
    puts "fit codes [join $fit {, }], supply and temperature at code $anchor"
    dict for {probe f} $measured {
        if {$probe in $fit || $probe == $code} continue
        puts [format "model at code %d, not fitted there: %.3f MHz against %.3f MHz" \
            $probe [frequency_mhz $parameters $probe $vdd $temp] $f]
    }
    puts [format "error_pct = %.4f" [expr {100.0 * abs($model_mhz - $transistor_mhz) / $transistor_mhz}]]
    puts [format "freq_mhz = %.3f" $transistor_mhz]
    puts [format "model_mhz = %.3f" $model_mhz]
    puts "code = $code"
    puts [format "dnl_min_lsb = %.3f" [dnl_min_lsb $parameters]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        catch core::finish
        exit 1
    }
}
