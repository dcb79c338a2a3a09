.subckt tiny VDD VSS IN OUT
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr VDD OUT VSS sky130_fd_pr__res_high_po w=0.35 l=10
xc OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xq VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xinv IN VSS VSS VDD VDD INB sky130_fd_sc_hd__inv_1
xsub IN OUT wurx_other
cwire OUT VSS 5f
.ends tiny
