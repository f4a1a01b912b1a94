#!/usr/bin/env tclsh
# Writes doc/datasheet.md and its plots from the last signoff run in build/signoff and
# from the real-number model at each corner's extracted parameters.

package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set signoff [expr {$argc ? [lindex $argv 0] : "build/signoff"}]
set runs $signoff/sictap/spec
set work build/datasheet
set corners {tt ss_cold ss_hot ff_hot}
file mkdir $work

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "missing $path (run make test first)" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---- RUN ----
set report [json::json2dict [slurp $signoff/sictap/report.json]]
set core_report [json::json2dict [slurp $signoff/phasegen/report.json]]
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne ""}]
set run_name "signoff run of signoff/sictap.toml and signoff/phasegen.toml on commit $commit[expr {$dirty ? { with local changes} : {}}], [clock format [file mtime $signoff/sictap/report.json] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"

# ---- ROWS ----
# about text -> {name figure} from every [[spec]] block of the configuration and its lock
proc read_specs {paths} {
    set specs [dict create]
    foreach path $paths {
        set text [slurp $path]
        foreach chunk [lrange [split [string map {"\[\[spec\]\]" "\x01"} $text] "\x01"] 1 end] {
            set chunk [lindex [split [string map {"\[\[" "\x02"} $chunk] "\x02"] 0]
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $chunk -> name]} { fail "a spec in $path has no name" }
            regexp -line {^about\s*=\s*"([^"]+)"} $chunk -> about
            regexp -line {^figure\s*=\s*"([^"]+)"} $chunk -> figure
            dict set specs $about [list $name $figure]
        }
    }
    return $specs
}
set specs [read_specs {signoff/sictap.limits.toml signoff/sictap.toml}]

# Where a bench's figure comes from.
proc source_of {bench} {
    switch -- $bench {
        trim - pulses - wake - standby - unpowered - fast { return "extracted phasegen, rest schematic" }
        model { return "model against extracted phasegen" }
        dac - startup - stability { return "schematic" }
        logic { return "RTL and model, Icarus" }
        flow { return "stock OpenROAD flow, sky130hd" }
        default { fail "no source for bench $bench" }
    }
}

set results {}
foreach line [split [slurp $runs/table.md] \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[llength $cells] != 8 || [lindex $cells 0] in {Row ---}} continue
    lassign $cells about limit worst unit where least greatest status
    if {![dict exists $specs $about]} { fail "table row not in the configuration: $about" }
    lassign [dict get $specs $about] name figure
    set bench [lindex [split $figure .] 0]
    set state [lindex [regexp -inline {^(met|missed|not measured)} $status] 1]
    if {$state eq ""} { fail "unread status: $status" }
    if {[string match *stretch* $status]} { append state " (stretch)" }
    set value [expr {$worst eq "" ? "" : "$worst $unit"}]
    lappend results [list $about $limit $value $where [source_of $bench] $state]
}
if {![llength $results]} { fail "no rows in $runs/table.md" }

# ---- MODEL ----
# The model's own search bench prints every parameter it extracted at its corner.
proc model_parameters {corner} {
    global runs
    set parameters {}
    foreach line [split [slurp $runs/model/$corner/command.log] \n] {
        if {[regexp {^parameter (\S+) (\S+)$} $line -> name value]} {
            lappend parameters $name $value
        }
    }
    if {![llength $parameters]} { fail "the model run at $corner printed no parameters" }
    return $parameters
}

# f(code) and the drift of the searched code, from the model in Icarus.
set image [file join $work curve.vvp]
if {[catch {exec iverilog -g2012 -o $image benches/model_curve_tb.sv rtl/sictap_model.sv 2>@1} message]} {
    fail "model curve bench: $message"
}
# corner -> {process vdd temp vddh res} from the locked corners
set points [dict create]
foreach chunk [lrange [split [string map {"\[\[corner\]\]" "\x01"} [slurp signoff/sictap.limits.toml]] "\x01"] 1 end] {
    set chunk [lindex [split [string map {"\[\[" "\x02"} $chunk] "\x02"] 0]
    foreach key {name process vdd temp} {
        if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)" $chunk -> $key]} { fail "a corner lacks $key" }
    }
    set res typical
    regexp -line {^res\s*=\s*"(\w+)"} $chunk -> res
    regexp {vddh\s*=\s*([0-9.]+)} $chunk -> vddh
    dict set points $name [list $process $vdd $temp $vddh $res]
}

set drift {}
set frequencies [dict create]
foreach corner $corners {
    lassign [dict get $points $corner] process vdd temp
    set parameters [model_parameters $corner]
    set path [file join $work parameters_$corner.txt]
    spit $path [join [lmap {name value} $parameters {list $name $value}] \n]\n
    set code [lindex [regexp -inline -line {^code = (\d+)} [slurp $runs/model/$corner/command.log]] 1]
    if {$code eq ""} { fail "the model run at $corner printed no code" }
    set output [exec vvp -n $image +parameters=$path +code=$code +vdd=$vdd +temp=$temp]
    set curve {}
    foreach line [split $output \n] {
        if {[regexp {^f (\d+) (\S+)$} $line -> point frequency]} {
            append curve "$point $frequency\n"
            dict set frequencies $corner $point $frequency
        } elseif {[regexp {^drift (\S+) (\S+) (\S+) (\S+)$} $line -> at_code per_volt per_kelvin sensitivity]} {
            lappend drift [list $corner $at_code $per_volt $per_kelvin $sensitivity]
        }
    }
    if {$curve eq "" || [lsearch -index 0 $drift $corner] < 0} { fail "the model printed no curve or drift at $corner" }
    spit [file join $work freq_$corner.dat] $curve
}

# ---- WAVEFORMS ----
# Columns of a wrdata record by name, with the time in ns, over a window.
proc record_columns {path names from to} {
    set channel [open $path r]
    set header [gets $channel]
    set columns [lmap name $names {lsearch -exact $header $name}]
    if {-1 in $columns} { close $channel; fail "$path lacks one of $names" }
    set out {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        set time [lindex $fields 0]
        if {$time < $from || $time > $to} continue
        set row [format %.4f [expr {1e9 * $time}]]
        foreach column $columns { append row " " [lindex $fields $column] }
        append out $row \n
    }
    close $channel
    return $out
}

set gates {v(cg1) v(cg2) v(cg3) v(cg4) v(cg5) v(dg)}
set record $runs/pulses/tt/run.dat
set last [lindex [regexp -all -inline {\S+} [lindex [split [string trim [slurp $record]] \n] end]] 0]
spit [file join $work gates.dat] [record_columns $record $gates [expr {$last - 8.5e-9}] [expr {$last - 0.5e-9}]]

set wake_log [slurp $runs/wake/tt/command.log]
if {![regexp {power-down intervals \(en at VDD/2, ns\): \S+ (\S+)\.\.(\S+)} $wake_log -> down_from down_to]} {
    fail "the wake run at tt printed no power-down intervals"
}
spit [file join $work wake.dat] [record_columns $runs/wake/tt/run.dat [concat $gates v(en) v(xcore.en_h)] \
    [expr {1e-9 * ($down_from - 10)}] [expr {1e-9 * ($down_to + 45)}]]

# ---- PLOTS ----
set plot [list "set terminal pngcairo size 800,480 font 'sans,10' noenhanced" "set grid" "set key outside right"]
lappend plot "set output 'doc/datasheet_freq.png'" "set xlabel 'code'" "set ylabel 'ring frequency (MHz)'" \
    "set title 'Ring frequency against code, from the model at each corner'" "set xrange \[0:63\]" \
    "plot [join [lmap corner $corners {format {'%s/freq_%s.dat' using 1:2 with linespoints pointsize 0.5 title '%s'} $work $corner $corner}] {, }], 250 with lines dashtype 2 title '250 MHz'"
lappend plot "unset xrange" "set output 'doc/datasheet_gates.png'" "set xlabel 'time (ns)'" "set ylabel 'V'" \
    "set title 'Gate outputs at tt, 100 fF each (extracted phasegen)'" \
    "plot [join [lmap k {2 3 4 5 6 7} name {CG1 CG2 CG3 CG4 CG5 DG} {format {'%s/gates.dat' using 1:%d with lines title '%s'} $work $k $name}] {, }]"
lappend plot "set output 'doc/datasheet_wake.png'" \
    "set title 'Power-down and wake-up at tt, code from retention (extracted phasegen)'" \
    "plot [join [lmap k {2 3 4 5 6 7 8 9} name {CG1 CG2 CG3 CG4 CG5 DG en en_h} {format {'%s/%s' using 1:%d with lines title '%s'} $work wake.dat $k $name}] {, }]"
spit [file join $work plots.gp] [join $plot \n]\n
if {[catch {exec gnuplot [file join $work plots.gp] 2>@1} message]} {
    fail "gnuplot: $message"
}

# ---- AREA ----
# Leaf devices of a subcircuit, counted through the hierarchy of the project's netlists.
proc read_netlists {} {
    set definitions [dict create]
    foreach path [concat [glob spice/*.spice] [glob build/xschem/*.spice]] {
        set name ""
        foreach line [split [string map {"\n+" " "} [slurp $path]] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                dict set definitions $name {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set name ""
            } elseif {$name ne "" && [regexp -nocase {^x} $line]} {
                dict lappend definitions $name $line
            }
        }
    }
    return $definitions
}

# Footprint of a MOSFET's fingers with their contacts, in um2.
proc footprint {line} {
    if {![regexp -nocase {\sW=(\S+)} $line -> width] || ![regexp -nocase {\sL=(\S+)} $line -> length]} {
        fail "device without W or L: $line"
    }
    set fingers 1
    regexp -nocase {\snf=(\d+)} $line -> fingers
    set margin [expr {[string match *g5v0d10v5* $line] ? 1.5 : 0.9}]
    return [expr {$fingers * ($width / $fingers + $margin) * ($length + $margin)}]
}

# A kit cell counts with its own footprint, from the kit's LEF.
proc cell_area {cell} {
    global env
    set lef [slurp [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]
    if {![regexp "MACRO $cell\n.*?SIZE (\\S+) BY (\\S+) ;" $lef -> width height]} { fail "no size for $cell in the kit's LEF" }
    return [expr {$width * $height}]
}

proc device_area {definitions cell} {
    set total 0.0
    foreach line [dict get $definitions $cell] {
        set tokens [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -inline -all -regexp $tokens {^sky130_fd_pr__}] 0]
        if {$model ne ""} {
            set total [expr {$total + [footprint $line]}]
        } else {
            set child [lindex [lsearch -inline -all -not -regexp $tokens {=}] end]
            if {[string match sky130_fd_sc_hd__* $child]} {
                set total [expr {$total + [cell_area $child]}]
                continue
            }
            if {![dict exists $definitions $child]} { fail "unknown subcircuit $child in $cell" }
            set total [expr {$total + [device_area $definitions $child]}]
        }
    }
    return $total
}

set definitions [read_netlists]
set drawn [dict get $core_report figures phasegen.area_um2]
set density [expr {$drawn / [device_area $definitions phasegen]}]
set areas [list [list phasegen $drawn "drawn (signoff's figure)"]]
foreach block {tailbias pgate pulsegen} {
    lappend areas [list $block [expr {$density * [device_area $definitions $block]}] "estimated"]
}
set logic_area ""
regexp -line {^finish__design__instance__area__stdcell: (\S+)} [slurp $runs/flow/tt/command.log] -> logic_area
if {$logic_area eq ""} { fail "the flow run printed no cell area" }
lappend areas [list sictap_trim $logic_area "standard cells of the routed flow run"]

# ---- POWER AND JITTER ----
set pulses_log [slurp $runs/pulses/tt/command.log]
if {![regexp {power by supply: VDD (\S+) mW, VDDH (\S+) mW} $pulses_log -> power_vdd power_vddh]
    || ![regexp -line {^logic_power_mw = (\S+)} $pulses_log -> power_logic]
    || ![regexp -line {^macro_power_mw = (\S+)} $pulses_log -> power_macro]} {
    fail "the pulses run at tt printed no power by supply, of the logic or of the macro"
}

# Tail-current noise at the code searched at tt, turned into period noise through the
# model's sensitivity of the period to the tail current there.
set tt_code [lindex [lsearch -inline -index 0 $drift tt] 1]
set jitter_dir [file join $work jitter]
file delete -force $jitter_dir
if {[catch {exec signoff sim benches/blocks.toml jitter --corner tt --samples 0 -j 1 --at code=$tt_code --out $jitter_dir 2>@1} message]} {
    fail "jitter bench: $message"
}
set jitter_log [slurp [lindex [glob -nocomplain $jitter_dir/spec/jitter/*/run.log] 0]]
if {![regexp -line {^tail_ua = (\S+)} $jitter_log -> tail_ua] || ![regexp -line {^tail_noise_na = (\S+)} $jitter_log -> noise_na]} {
    fail "the jitter bench printed no tail current or noise"
}
set sensitivity [lindex [lsearch -inline -index 0 $drift tt] 4]
set period_ps [expr {1e6 / [dict get $frequencies tt $tt_code]}]
set jitter_ps [expr {$period_ps * $sensitivity * 1e-3 * $noise_na / abs($tail_ua)}]

# ---- DOCUMENT ----
proc table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows { append text "| [join $row { | }] |\n" }
    return $text
}

set doc "# Sictap datasheet\n\n"
append doc "Sictap is a pixel-local gate-driver hard macro for a stacked burst-mode image sensor, on SKY130. "
append doc "A six-stage pseudo-differential DCVSL ring, trimmed to 250 MHz against a 15.625 MHz reference, gives twelve phases spaced T/12. "
append doc "Six level shifters lift them to 3.3 V, and six combiners with tapered drivers give five sequential collection-gate pulses (CG1 to CG5, 333 ps each) and a drain gate DG that is high for the other seven twelfths of each period. "
append doc "Each output drives a 100 fF gate and its bump. Between bursts the macro powers down with the collection gates low and the drain gate high, and it keeps its trim code in always-on retention.\n\n"
append doc "This sheet is generated by scripts/datasheet.tcl (`make datasheet`) from the $run_name. "
append doc "signoff's verdict for that run is [dict get $report verdict]. Each figure says whether it comes from the model, the schematic or the extracted layout. "
append doc "In the benches marked extracted, phasegen (the ring and its six shifters) is the extracted layout and the tail bias, pgate, the combiners and the drivers are schematic.\n\n"
# block diagram and ports as the README gives them
set readme [slurp README.md]
if {![regexp {```\n(.*?)```} $readme -> diagram] || ![regexp {## Ports\n\n(.*?)\n\n##} $readme -> ports]} {
    fail "README.md has no block diagram or port table"
}
append doc "## Block diagram\n\n```\n$diagram```\n\n"
append doc "## Ports\n\n$ports\n\n"
append doc "## Operating conditions\n\n"
append doc [table {Parameter Min Typ Max Unit} {
    {"Core supply VDD" 1.62 1.8 1.98 V}
    {"Gate supply VDDH" 3.0 3.3 3.6 V}
    {"Temperature" -20 27 85 C}
    {"Reference clock clk_ref" "" 15.625 "" MHz}
    {"Load on each gate output" "" 100 "" fF}
}]
append doc "\nThe sign-off corners are these points.\n\n"
set rows {}
dict for {name point} $points {
    lassign $point process vdd temp vddh res
    lappend rows [list $name $process $vdd $vddh $temp $res]
}
append doc [table {Corner Devices "VDD (V)" "VDDH (V)" "Temperature (C)" "Resistors and capacitors"} $rows]
append doc "\n## Results\n\nEach row is one limit of the specification or of the project, with its worst figure over the corners and samples that signoff ran.\n\n"
append doc [table {Row Limit Worst Where Source Status} $results]
append doc "\n## Frequency against code\n\n!\[Ring frequency against code\](datasheet_freq.png)\n\n"
append doc "The curves are from the real-number model (rtl/sictap_model.sv) with the parameters that the model bench extracted at each corner from block simulations of the extracted phasegen and the schematic tail bias. "
append doc "The search trims the ring to the code nearest 250 MHz. A code that is retained across power-down drifts with supply and temperature as below (model, at the code searched at each corner, without a new search).\n\n"
set rows {}
foreach entry $drift {
    lassign $entry corner at_code per_volt per_kelvin
    lappend rows [list $corner $at_code [format %.1f [dict get $frequencies $corner $at_code]] [format %.1f $per_volt] [format %.3f $per_kelvin]]
}
append doc [table {Corner Code "Model f (MHz)" "Drift (%/V)" "Drift (%/K)"} $rows]
append doc "\n## Gate waveforms\n\n!\[Gate outputs at tt\](datasheet_gates.png)\n\nThe last two periods of the pulses bench at tt, at the searched code, with 100 fF on every output (extracted phasegen).\n\n"
append doc "## Wake-up from power-down\n\n!\[Power-down and wake-up at tt\](datasheet_wake.png)\n\n"
append doc "The second power-down of the wake bench at tt (extracted phasegen). en_h falls on a falling edge of p1 after en falls, so no pulse is cut, and the gates come back with the retained code without a new search.\n\n"
append doc "## Layout and area\n\n!\[phasegen as drawn\](phasegen.png)\n\n"
set rows {}
set total 0.0
foreach area $areas {
    lassign $area block value how
    lappend rows [list $block [format %.0f $value] $how]
    set total [expr {$total + $value}]
}
lappend rows [list total [format %.0f $total] "drawn and estimated"]
append doc [table {Block "Area (um2)" Source} $rows]
append doc "\nOnly phasegen is drawn. The other analog blocks are estimated from the footprints of their devices (each finger with its contacts), scaled by the ratio of phasegen's drawn area to its own device footprints ([format %.1f $density]). The logic's figure is the standard-cell area that the stock flow reports after routing.\n\n"
append doc "## Power\n\n"
append doc [table {Part "Active power at tt (mW)" Source} [list \
    [list "sictap_core, VDD" $power_vdd "extracted phasegen, rest schematic"] \
    [list "sictap_core, VDDH" $power_vddh "extracted phasegen, rest schematic"] \
    [list "sictap_trim, VDD" $power_logic "kit-cell netlist of the synthesised logic"] \
    [list "macro" $power_macro ""]]]
append doc "\nThe core's power is the mean over the judged periods of the pulses bench at tt with all six 100 fF loads. "
append doc "The logic's is the mean over two clk_ref periods of its transistor netlist, idle as it is while the gates run, with ring_clk at the searched rate through a copy of the tap inverter and clk_ref at 15.625 MHz. "
append doc "The 5 fF that stands for the logic on ring_clk in the core's run is also counted in the logic's, so the sum is slightly high. "
append doc "The power-down current is in the results table (standby bench at ff_hot).\n\n"
append doc "## Jitter\n\n"
append doc "The period jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient. "
append doc "A .noise analysis of the tail bias at code $tt_code and tt, loaded by six replicas of the ring's tail devices (benches/jitter.sp, schematic), gives [format %.2f [expr {1e-3 * $noise_na}]] uA rms on [format %.0f [expr {abs($tail_ua)}]] uA from 100 kHz to 125 MHz. "
append doc "The model's sensitivity of the frequency to the tail current there ([format %.2f $sensitivity]) turns this into [format %.1f $jitter_ps] ps rms on the [format %.0f $period_ps] ps period. "
append doc "This covers the tail bias and the tail devices. The thermal noise of the stages' own switching is not included.\n"
spit doc/datasheet.md $doc
puts "datasheet: wrote doc/datasheet.md and its plots from the $run_name"
