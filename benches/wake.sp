wurx wake: calibration then an 8-bit ook pattern at -45 dBm

.param rf_dbm=-45
.param threshold=4
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/wurx_core.spice
.include ../spice/wurx_input.spice
.include ../spice/wurx_por.spice
.include ../spice/wurx_iref.spice
.include ../spice/wurx_bias.spice
.include ../spice/wurx_gain.spice
.include ../spice/wurx_comp.spice
.include ../spice/wurx_analog.spice
.include ../spice/wurx_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include wake.inc
.end
