yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang rtl/wurx_ctrl.sv
synth -top wurx_ctrl
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
stat -liberty $liberty
write_verilog -noattr build/rtl/wurx_ctrl_synth.v
