flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wurx_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/wurx_ctrl.sv)
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the clock runs at 1 MHz and the logic leaks during receive, so map for area
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# corners
# ORFS repairs only the corners it is given. These are the kit's slow and fast
# sign-off Liberty for sky130hd. No ff view reaches 1.98 V, but -40 C is
# faster than the macro's 0 C floor.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# timing repair
# Repair waits for the clock tree, so that the port delays can follow it.
# scripts/flow.py passes POST_CTS_TCL, which reads the SDC again through
# WURX_SDC because SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export WURX_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
