# Wake-up sequencer constraints

source /opt/signoff/sdc.tcl

current_design sequencer

set period 8.0
set inputs [get_ports {rst_n wake}]
set outputs [get_ports {bias_en clk_en cnt_rst_n out_en ready}]

# Control clock
create_clock -name clk_ctl -period $period [get_ports clk_ctl]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ctl]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ctl]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk_ctl] $inputs]
set_load 0.02 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# wake enters a two-flop synchroniser and rst_n clears the registers at once and is released
# through two flops, so neither has a phase to the clock. Their hold and removal checks are false,
# and a bound of one period keeps the skew between the flops they reach well under a cycle.
set_input_delay 0.0 -clock clk_ctl $inputs
set_false_path -hold -from $inputs
set_max_delay $period -ignore_clock_latency -from $inputs

# Analog enables
# The enables step one cycle apart and are sampled by nobody on clk_ctl. We ask that each one
# settles within half a period of the mean register clock, which keeps their order with margin.
set outside [at_mean_arrival clk_ctl]
set_output_delay {*}$outside -max [expr {$period / 2}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
