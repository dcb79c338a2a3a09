.subckt wurx_por VDD VSS POR

* level cell
* equal currents through the small and the large emitters mark the level, Vbe plus about 10 delta-Vbe
* 4 um wide so that its drop at the cell's 0.6 uA stays near 1 mV
xpen cell oc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.4 Mohm sets the level against r2
xrt_1 cell rt_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1200
xrt_2 rt_1 top VSS sky130_fd_pr__res_high_po w=0.35 l=1200
* 0.6 Mohm, near the largest comparator input for a supply step
xra top e1 VSS sky130_fd_pr__res_high_po w=0.35 l=600
xrb top x2 VSS sky130_fd_pr__res_high_po w=0.35 l=600
* 0.53 Mohm, about 150 nA a branch at the level
xr2 x2 e2 VSS sky130_fd_pr__res_high_po w=0.35 l=530
* one small emitter against two large ones give about 80 mV of delta-Vbe with three devices
xqa VSS VSS e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xqb_1 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb_2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator
* its offset is multiplied about 20 times into the level, so both pairs are two l 20 units in series
* nmos at Vbe draw about 120 nA; the ss bin of w 0.42 l 20 fails at 0 V
xna_1 stage e1 na VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_2 na e1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_1 mirror x2 nb VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_2 nb x2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt loads in strong inversion, for headroom at ss and 0 C and a small share of the offset
xpa_1 pa mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa_2 stage mirror pa VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb_1 pb mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb_2 mirror mirror pb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* below rises when stage is low, and also when the loads cannot yet carry the pair's current at a low supply
* fed from the cell, so below falls once the cell is off
xpc below stage cell cell sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc below stage VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold-off current
* a copy of the pair's current at Vbe, about 60 nA
xnh hold_gate e1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* w/l 0.67 against two l 20 units in series gives 1/60, near 1 nA
xphd hold_gate hold_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph_1 hold_mid hold_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph_2 hold hold_gate hold_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold-off
* 2 pF to half VDD at that current gives 1.3 to 1.8 ms
xch hold VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* clears 2 pF in well under a microsecond
xnr hold below VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* past the inverter threshold hold is pulled to VDD and latched; weak, and near off below 1 V
xpf hold ob VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply drop
* peak keeps the highest recent VDD; regular pfet for its low leakage back to a falling VDD
xpk peak peak VDD peak sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.2 pF holds peak through a drop
xcpk peak VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* a drop of about an lvt threshold below peak raises below and clears the latch
xdet below VDD peak peak sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xia_p ob hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia_n ob hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib_p oc ob VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib_n oc ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout oc VSS VSS VDD VDD POR sky130_fd_sc_hd__inv_1

.ends wurx_por
