.subckt wurx_top VDD VSS RFIN IBIAS CLK EN THR2 THR1 THR0 DATA CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_H

* input pins
xpin_en EN VSS VSS VDD VDD en_i sky130_fd_sc_hd__buf_1
xpin_thr2 THR2 VSS VSS VDD VDD thr2_i sky130_fd_sc_hd__buf_1
xpin_thr1 THR1 VSS VSS VDD VDD thr1_i sky130_fd_sc_hd__buf_1
xpin_thr0 THR0 VSS VSS VDD VDD thr0_i sky130_fd_sc_hd__buf_1
* clock stops at the pin once calibrated, so the pin buffer draws nothing in receive
xpin_clk CLK cal_b VSS VSS VDD VDD clk_i sky130_fd_sc_hd__and2_1
xcal_b cal_l VSS VSS VDD VDD cal_b sky130_fd_sc_hd__inv_1

* power-on reset, high until the supply has held above its level for the hold-off
xpor VDD VSS por_i wurx_por

* analog
xana VDD VSS RFIN IBIAS en_i byp_l s4_l s3_l s2_l s1_l s0_l r4_l r3_l r2_l r1_l r0_l d4_l d3_l d2_l d1_l d0_l hs_l hr_l hd_l qs_l qr_l qd_l comp wurx_analog
xcomp_buf comp VSS VSS VDD VDD comp_i sky130_fd_sc_hd__buf_1

* search logic, rtl in icarus
actrl_in [clk_i en_i por_i comp_i thr2_i thr1_i thr0_i] [dclk den dpor dcomp dthr2 dthr1 dthr0] wurx_adc
actrl [dclk den dpor dcomp dthr2 dthr1 dthr0] [dcal dt5 dt4 dt3 dt2 dt1 dt0 dth ds4 ds3 ds2 ds1 ds0 dr4 dr3 dr2 dr1 dr0 dd4 dd3 dd2 dd1 dd0 dhs dhr dhd dqs dqr dqd dbyp] null wurx_ctrl_rtl
actrl_out [dcal dt5 dt4 dt3 dt2 dt1 dt0 dth ds4 ds3 ds2 ds1 ds0 dr4 dr3 dr2 dr1 dr0 dd4 dd3 dd2 dd1 dd0 dhs dhr dhd dqs dqr dqd dbyp] [cal_l t5_l t4_l t3_l t2_l t1_l t0_l th_l s4_l s3_l s2_l s1_l s0_l r4_l r3_l r2_l r1_l r0_l d4_l d3_l d2_l d1_l d0_l hs_l hr_l hd_l qs_l qr_l qd_l byp_l] wurx_dac
.model wurx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wurx_ctrl.vvp"]
.model wurx_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model wurx_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* output pins
xpin_cal cal_l VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1
xpin_t5 t5_l VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_1
xpin_t4 t4_l VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_1
xpin_t3 t3_l VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_1
xpin_t2 t2_l VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_1
xpin_t1 t1_l VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_1
xpin_t0 t0_l VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_1
xpin_th th_l VSS VSS VDD VDD TRIM_H sky130_fd_sc_hd__buf_1
* data gated by cal_done, no false wake during the search
xpin_data comp_i cal_l VSS VSS VDD VDD DATA sky130_fd_sc_hd__and2_1

* pad and esd, estimated
cwrfin RFIN VSS 200f

.ends wurx_top
