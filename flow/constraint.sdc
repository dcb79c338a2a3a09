current_design wurx_ctrl

source /opt/signoff/sdc.tcl

set period 1000.0
set io_budget [expr {0.2 * $period}]
set async_bound 10.0
set async_inputs [get_ports {en por comp}]
set timed_inputs [get_ports {thr[*]}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads of the kit cells around the block
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {en comp thr[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports por]
set_load 0.005 [all_outputs]
# cal_done also drives the clock stop and the data gate at the top level
set_load 0.010 [get_ports cal_done]

# port budgets from the mean clock arrival
# thr is static in use, but is timed as a clocked input all the same
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_budget $timed_inputs
set_input_delay {*}$outside -min 0.0 $timed_inputs
set_input_delay {*}$outside -max 0.0 $async_inputs
set_input_delay {*}$outside -min 0.0 $async_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en, por and comp change at any time and enter through the reset release and
# comparator synchronisers, so they keep only a bound (a hundredth of the
# period) on the way to the first stage
set_max_delay -ignore_clock_latency -from $async_inputs $async_bound
set_false_path -hold -from $async_inputs
