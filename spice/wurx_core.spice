.subckt wurx_core VDD VSS RFIN SIG REF IDET IDAC BYP S4 S3 S2 S1 S0 R4 R3 R2 R1 R0 D4 D3 D2 D1 D0 HS HR HD

* detector bias
* diode at a fifth of the detector, 0.1 uA gives 0.5 uA each side
xbias IDET IDET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate resistors, 2 Mohm each, over 100x the tank's parallel resistance
xgrf1 IDET grf1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrf2 grf1 grf2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrf3 grf2 grf3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrf4 grf3 rfg VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrep1 IDET grep1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrep2 grep1 grep2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrep3 grep2 grep3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xgrep4 grep3 repg VSS sky130_fd_pr__res_high_po w=0.35 l=500

* rf coupling, 1 pF, so the off-chip shunt coil can ground the pin
xcrf RFIN rfg sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* replica gate twin of the coupling cap, also filters gate resistor noise
xcrepg repg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate resistor bypass during the wait state
* long channel keeps the off leakage below the gate resistor's current noise
xbyprf IDET BYP rfg VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyprep IDET BYP repg VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector pair
* weak inversion at 0.5 uA, ten squares
xrf SIG rfg VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep repd repg VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads, 1.4 Mohm for a 0.7 V drop
xlsig1 VDD lsig1 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xlsig2 lsig1 lsig2 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xlsig3 lsig2 lsig3 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xlsig4 lsig3 SIG VSS sky130_fd_pr__res_high_po w=0.35 l=350
xlrep1 VDD lrep1 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xlrep2 lrep1 lrep2 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xlrep3 lrep2 lrep3 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xlrep4 lrep3 repd VSS sky130_fd_pr__res_high_po w=0.35 l=350

* signal pole, 0.7 pF for 1 us with the load
xcsig SIG VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcrep repd VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* replica filter, 0.5 Mohm and 1 pF
xfilt repd REF VSS sky130_fd_pr__res_high_po w=0.35 l=500
xcfilt REF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* dac reference diode, eight units
* half a micron longer than the units, so each unit sinks about 6 % over IDAC/8
xdref0 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref1 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref2 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref3 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref4 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref5 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref6 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref7 IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac units, one per lsb
* long channel for matching at 4.4 nA
xu0a u0 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1a u1 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1b u1 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2a u2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2b u2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2c u2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2d u2 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3a u3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3b u3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3c u3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3d u3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3e u3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3f u3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3g u3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3h u3 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4a u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4b u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4c u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4d u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4e u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4f u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4g u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4h u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4i u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4j u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4k u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4l u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4m u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4n u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4o u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4p u4 IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half unit, two units stacked
xuha uh IDAC uhm VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhb uhm IDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering, sig side, replica drain side, dump
* replica side units sink ahead of the filter so both signs see the same load
* long switches keep off leakage far below one unit
xs0 u0 S0 SIG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr0 u0 R0 repd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0 u0 D0 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 u1 S1 SIG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1 u1 R1 repd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1 u1 D1 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 u2 S2 SIG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 u2 R2 repd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2 u2 D2 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 u3 S3 SIG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 u3 R3 repd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3 u3 D3 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 u4 S4 SIG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 u4 R4 repd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4 u4 D4 VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs uh HS SIG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhr uh HR repd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhd uh HD VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends wurx_core
