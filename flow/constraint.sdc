current_design sictap_trim

# CLOCKS
# ring_clk is constrained at the stretch range's 400 MHz, above the normal 250 MHz.
create_clock -name clk_ref -period 64.0 [get_ports clk_ref]
create_clock -name ring_clk -period 2.5 [get_ports ring_clk]
set_clock_uncertainty 0.1 [all_clocks]

# RING COUNTER
# The binary and Gray count registers load only on the edge after the prescaler
# reaches 15, so a path from one count bit to another has 16 ring periods. The
# prescaler and its load enable stay single-cycle. A bit's path to itself also holds
# the enable mux's recirculation, which must settle in one period, so it is left out.
set count_registers [get_cells {ring_bin* ring_gray*}]
foreach source [get_cells ring_bin*] {
    set targets {}
    foreach target $count_registers {
        if {[get_full_name $target] ne [get_full_name $source]} {
            lappend targets $target
        }
    }
    set_multicycle_path 16 -setup -from $source -to $targets
    set_multicycle_path 15 -hold -from $source -to $targets
}

# 5% on-chip variation on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK CROSSING
# The ring count reaches clk_ref in Gray code through two flops, so only the skew
# across the bus matters. Its delay is held to one ring period, far below the 16
# ring cycles between count steps, and hold across the crossing is not checked.
set_max_delay 2.5 -from [get_clocks ring_clk] -to [get_clocks clk_ref] -ignore_clock_latency
set_false_path -hold -from [get_clocks ring_clk] -to [get_clocks clk_ref]

# The count request, the only path the other way, is synchronised by two ring_clk flops.
set_false_path -from [get_clocks clk_ref] -to [get_clocks ring_clk]

# INPUTS AND OUTPUTS
# rst_n and en are asynchronous. en is synchronised inside and rst_n is released
# while the ring is held stopped, so neither is timed.
set_false_path -from [get_ports {rst_n en}]
set_input_delay 12.8 -clock clk_ref [get_ports {start range}]
set_output_delay 12.8 -clock clk_ref [get_ports {code[*] busy done error}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
