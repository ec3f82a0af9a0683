# Sequencer constraints

current_design sequencer

# Reference clock, 182.4 kHz
set clk_period 5482.456
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set phase_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $phase_outputs
set_max_fanout 8 [current_design]

# Leave a tenth of a clock outside the block for the phase drivers
set_output_delay -clock clk -max [expr {0.1 * $clk_period}] $phase_outputs
set_output_delay -clock clk -min 0 $phase_outputs

# rst_n is asynchronous and enters through the two-flop synchronizer, so it keeps a bound but no hold check
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 100
set_false_path -hold -from [get_ports rst_n]
