.subckt wurx_input VSS RFIN IDET BYP RFG REPG SIG REPD REF

* gate resistors, 2 Mohm each, over 100x the tank's parallel resistance
xgrf1 IDET grf1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrf2 grf1 grf2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrf3 grf2 grf3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrf4 grf3 RFG VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrep1 IDET grep1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrep2 grep1 grep2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrep3 grep2 grep3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrep4 grep3 REPG VSS sky130_fd_pr__res_high_po w=0.35 l=500

* rf coupling, 1 pF, so the off-chip shunt coil can ground the pin
xcrf RFIN RFG sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* replica gate twin of the coupling cap, also filters gate resistor noise
xcrepg REPG VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate resistor bypass during the wait state
* long channel keeps the off leakage below the gate resistor's current noise
xbyprf IDET BYP RFG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyprep IDET BYP REPG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* signal pole, 0.7 pF for 1 us with the load
xcsig SIG VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcrep REPD VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* replica filter, 0.5 Mohm and 0.3 pF
* a larger cap loads the replica drain through R_L and slows every replica-side dac step
xfilt REPD REF VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcfilt REF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends wurx_input
