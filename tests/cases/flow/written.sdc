current_design wurx_ctrl
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay -reference_pin [get_pins {mag[1]$_DFF_PN0_/CLK}] [get_ports {comp}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay -reference_pin [get_pins {mag[1]$_DFF_PN0_/CLK}] [get_ports {en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
