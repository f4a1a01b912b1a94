source [file join $root benches model.tcl]

# Tail currents of a mirror with exactly 2^k units a bit, compressed as the model's law says.
proc synthetic_currents {base unit droop {missing 0}} {
    set currents [dict create]
    foreach code {0 1 2 4 8 16 32 63} {
        set units $code
        if {$code & 32} {
            set units [expr {$units - $missing}]
        }
        set sum [expr {$units * $unit}]
        dict set currents $code [expr {$base + $sum / (1.0 + $droop * $sum)}]
    }
    return $currents
}

# ---- TAIL ----

test "tail fit recovers bit currents and droop" {
    set parameters [model::tail_fit [synthetic_currents 420.0 6.1 6e-5]]
    check {[near [dict get $parameters tail_droop_per_ua] 6e-5 1e-9]} "droop [dict get $parameters tail_droop_per_ua]"
    check {[near [dict get $parameters tail_bit5_ua] [expr {32 * 6.1}] 1e-6]} "bit 5 [dict get $parameters tail_bit5_ua]"
    check {[near [model::tail_ua $parameters 47] [expr {420.0 + 47 * 6.1 / (1.0 + 6e-5 * 47 * 6.1)}] 1e-6]} "code 47"
}

test "tail fit without droop" {
    set parameters [model::tail_fit [synthetic_currents 400.0 5.0 0.0]]
    check {[near [dict get $parameters tail_droop_per_ua] 0.0 1e-12]} "droop [dict get $parameters tail_droop_per_ua]"
    check {[near [model::tail_ua $parameters 63] 715.0 1e-9]} "code 63"
}

test "tail fit needs every code" {
    set currents [synthetic_currents 420.0 6.1 6e-5]
    dict unset currents 16
    must_fail {model::tail_fit $currents} "*code 16*"
}

test "tail fit refuses a full code below code 0" {
    set currents [synthetic_currents 420.0 6.1 6e-5]
    dict set currents 63 410.0
    must_fail {model::tail_fit $currents} "*no more tail current*"
}

# ---- CODE STEPS ----

test "true mirror steps by one unit" {
    set steps [model::dnl_min_lsb [model::tail_fit [synthetic_currents 420.0 6.1 6e-5]]]
    check {[near $steps 1.0 0.05]} "least step $steps"
}

test "one unit missing from the top bit gives a zero step" {
    set steps [model::dnl_min_lsb [model::tail_fit [synthetic_currents 420.0 6.1 6e-5 1]]]
    check {[near $steps 0.0 0.01]} "least step $steps"
}

# ---- RING ----

proc synthetic_ring {} {
    set parameters [model::tail_fit [synthetic_currents 420.0 6.1 6e-5]]
    dict set parameters k_mhz_per_ua 0.45
    dict set parameters t_fixed_ns 1.1
    dict set parameters tangent_ua 560.0
    dict set parameters bend_per_ns 0.06
    dict set parameters curl_per_ns2 0.004
    foreach name {vdd_fit temp_fit supply_per_v temp_per_c} { dict set parameters $name 0.0 }
    return $parameters
}

proc synthetic_frequencies {parameters codes} {
    set frequencies [dict create]
    foreach code $codes {
        dict set frequencies $code [model::frequency_mhz $parameters $code 0.0 0.0]
    }
    return $frequencies
}

# The fit puts its tangent at the mean of 1000/I over its codes.
test "ring fit recovers the four terms" {
    set parameters [synthetic_ring]
    set sum 0.0
    foreach code {0 21 42 62} {
        set sum [expr {$sum + 1.0 / [model::tail_ua $parameters $code]}]
    }
    dict set parameters tangent_ua [expr {4.0 / $sum}]
    set fitted [model::ring_fit $parameters [synthetic_frequencies $parameters {0 21 42 62}]]
    foreach {name value} {k_mhz_per_ua 0.45 t_fixed_ns 1.1 bend_per_ns 0.06 curl_per_ns2 0.004} {
        check {[near [dict get $fitted $name] $value 1e-7]} "$name [dict get $fitted $name]"
    }
    check {[near [model::frequency_mhz $fitted 63 0.0 0.0] [model::frequency_mhz $parameters 63 0.0 0.0] 1e-6]} "code 63"
}

test "ring fit of a plain 1/I law" {
    set parameters [synthetic_ring]
    dict set parameters bend_per_ns 0.0
    dict set parameters curl_per_ns2 0.0
    set fitted [model::ring_fit $parameters [synthetic_frequencies $parameters {3 20 40 61}]]
    check {[near [dict get $fitted k_mhz_per_ua] 0.45 1e-9]} "k [dict get $fitted k_mhz_per_ua]"
    check {[near [dict get $fitted t_fixed_ns] 1.1 1e-9]} "t_fixed [dict get $fitted t_fixed_ns]"
    check {[near [dict get $fitted bend_per_ns] 0.0 1e-7]} "bend [dict get $fitted bend_per_ns]"
    check {[near [dict get $fitted curl_per_ns2] 0.0 1e-7]} "curl [dict get $fitted curl_per_ns2]"
}

test "ring fit refuses a stopped ring" {
    set parameters [synthetic_ring]
    set frequencies [synthetic_frequencies $parameters {0 21 42 62}]
    dict set frequencies 42 0.0
    must_fail {model::ring_fit $parameters $frequencies} "*does not run at code 42*"
}

test "ring fit refuses a missing or garbled frequency" {
    set parameters [synthetic_ring]
    set frequencies [synthetic_frequencies $parameters {0 21 42 62}]
    dict unset frequencies 21
    must_fail {model::ring_fit $parameters $frequencies} "*four distinct codes*"
    dict set frequencies 21 250.0MHz
    must_fail {model::ring_fit $parameters $frequencies} "*does not run at code 21*"
}

test "ring fit refuses a ring that slows with current" {
    set parameters [synthetic_ring]
    set frequencies [dict create 0 250.0 21 240.0 42 230.0 62 220.0]
    must_fail {model::ring_fit $parameters $frequencies} "*no faster*"
}

test "supply and temperature terms" {
    set parameters [synthetic_ring]
    dict set parameters vdd_fit 1.8
    dict set parameters temp_fit 27.0
    dict set parameters supply_per_v 0.2
    dict set parameters temp_per_c -0.001
    set f [model::frequency_mhz $parameters 30 1.8 27.0]
    set moved [model::frequency_mhz $parameters 30 1.85 37.0]
    check {[near [expr {log($moved / $f)}] [expr {0.2 * 0.05 - 0.01}] 1e-12]} "moved $moved against $f"
}

test "fit codes move off the code toward mid-range" {
    check {[model::fit_codes {0 21 42 62} 30] eq {0 21 42 62}} "code 30"
    check {[model::fit_codes {0 21 42 62} 62] eq {0 21 42 61}} "code 62"
    check {[model::fit_codes {0 21 42 62} 0] eq {1 21 42 62}} "code 0"
    check {[model::fit_codes {0 21 42 62} 21] eq {0 22 42 62}} "code 21"
    must_fail {model::fit_codes {0 21 22 62} 21} "*two of them equal*"
}

test "nearest fit code" {
    check {[model::nearest {0 21 42 62} 59] == 62} "code 59"
    check {[model::nearest {0 21 42 62} 30] == 21} "code 30"
    check {[model::nearest {0 21 42 62} 63] == 62} "code 63"
}

# ---- SEARCH ON THE MODEL ----

set model_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set model_image [file join $root build logic model_search.vvp]
file mkdir [file dirname $model_image]
set model_params [file join $root build logic model_search.params]

if {[catch {
    exec iverilog -g2012 -o $model_image [file join $root benches model_tb.sv] \
        [file join $root rtl sictap_model.sv] [file join $root rtl sictap_trim.sv] \
        [file join $model_cells primitives.v] [file join $model_cells sky130_fd_sc_hd.v] 2>@1
} output]} {
    test "model search bench compiles" { error $output }
} else {
    test "search on the model ends next to 250 MHz" {
        set parameters [synthetic_ring]
        foreach name {cg_rise_ns cg_fall_ns dg_fall_ns dg_rise_ns} { dict set parameters $name 0.7 }
        model::write_parameters $model_params $parameters
        lassign [model::search $model_image $model_params 0.0 0.0] code f
        set best ""
        for {set probe 0} {$probe < 64} {incr probe} {
            set error [expr {abs([model::frequency_mhz $parameters $probe 0.0 0.0] - 250.0)}]
            if {$best eq "" || $error < $best_error} {
                set best $probe
                set best_error $error
            }
        }
        check {abs($code - $best) <= 1} "search code $code, nearest $best"
        check {[near $f [model::frequency_mhz $parameters $code 0.0 0.0] 1e-3]} "model $f at code $code"
    }

    test "model refuses an unknown parameter" {
        set channel [open $model_params w]
        puts $channel "tail_base_ua 420"
        puts $channel "stage_count 6"
        close $channel
        must_fail {model::search $model_image $model_params 1.8 27.0} "*unknown parameter stage_count*"
    }

    test "model refuses a line without a number" {
        set channel [open $model_params w]
        puts $channel "tail_base_ua 420u"
        close $channel
        must_fail {model::search $model_image $model_params 1.8 27.0} "*not a name and a number*"
    }
}
