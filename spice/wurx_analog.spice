.subckt wurx_analog VDD VSS RFIN IBIAS EN BYP S4 S3 S2 S1 S0 R4 R3 R2 R1 R0 D4 D3 D2 D1 D0 HS HR HD QS QR QD COMP

* enable
xenb EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1

* dac and bypass drivers
xdrv_byp BYP VSS VSS VDD VDD byp_g sky130_fd_sc_hd__buf_1
xdrv_s4 S4 VSS VSS VDD VDD s4_g sky130_fd_sc_hd__buf_1
xdrv_s3 S3 VSS VSS VDD VDD s3_g sky130_fd_sc_hd__buf_1
xdrv_s2 S2 VSS VSS VDD VDD s2_g sky130_fd_sc_hd__buf_1
xdrv_s1 S1 VSS VSS VDD VDD s1_g sky130_fd_sc_hd__buf_1
xdrv_s0 S0 VSS VSS VDD VDD s0_g sky130_fd_sc_hd__buf_1
xdrv_r4 R4 VSS VSS VDD VDD r4_g sky130_fd_sc_hd__buf_1
xdrv_r3 R3 VSS VSS VDD VDD r3_g sky130_fd_sc_hd__buf_1
xdrv_r2 R2 VSS VSS VDD VDD r2_g sky130_fd_sc_hd__buf_1
xdrv_r1 R1 VSS VSS VDD VDD r1_g sky130_fd_sc_hd__buf_1
xdrv_r0 R0 VSS VSS VDD VDD r0_g sky130_fd_sc_hd__buf_1
xdrv_d4 D4 VSS VSS VDD VDD d4_g sky130_fd_sc_hd__buf_1
xdrv_d3 D3 VSS VSS VDD VDD d3_g sky130_fd_sc_hd__buf_1
xdrv_d2 D2 VSS VSS VDD VDD d2_g sky130_fd_sc_hd__buf_1
xdrv_d1 D1 VSS VSS VDD VDD d1_g sky130_fd_sc_hd__buf_1
xdrv_d0 D0 VSS VSS VDD VDD d0_g sky130_fd_sc_hd__buf_1
xdrv_hs HS VSS VSS VDD VDD hs_g sky130_fd_sc_hd__buf_1
xdrv_hr HR VSS VSS VDD VDD hr_g sky130_fd_sc_hd__buf_1
xdrv_hd HD VSS VSS VDD VDD hd_g sky130_fd_sc_hd__buf_1
xdrv_qs QS VSS VSS VDD VDD qs_g sky130_fd_sc_hd__buf_1
xdrv_qr QR VSS VSS VDD VDD qr_g sky130_fd_sc_hd__buf_1
xdrv_qd QD VSS VSS VDD VDD qd_g sky130_fd_sc_hd__buf_1

* blocks
xiref VDD VSS EN enb byp_g idet idac wurx_iref
xbias VDD VSS IBIAS EN enb igain icomp wurx_bias
xinput VDD VSS RFIN idet byp_g rfg repg sig repd ref wurx_input
xcore VDD VSS rfg repg sig repd idet idac s4_g s3_g s2_g s1_g s0_g r4_g r3_g r2_g r1_g r0_g d4_g d3_g d2_g d1_g d0_g hs_g hr_g hd_g qs_g qr_g qd_g wurx_core
xgain VDD VSS sig ref igain gainp gainn wurx_gain
* comparator high when sig is below ref
xcomp VDD VSS gainn gainp icomp COMP wurx_comp

* wire loads outside the drawn core, estimated
cwref ref VSS 20f
cwgainp gainp VSS 10f
cwgainn gainn VSS 10f
cwcomp COMP VSS 5f

.ends wurx_analog
