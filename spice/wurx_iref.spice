.subckt wurx_iref VDD VSS EN ENB PRE IDET IDAC

* ptat core
* pmos mains are w=1.5 l=12 units, repeated so that every ratio is a count
* the lvt pfet has the kit's worst vt matching, so the units are as large as the start-up time allows
xp1_1 c1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_2 c1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_3 c1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1_4 c1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wide cascode on pg holds p1 near 0.13 V vds, so Ip stops following VDD
xp1c ngc pg c1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2.8 Mohm lifts the nmos cascode gates about 80 mV above ng
xrg_1 ngc rg_1 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrg_2 rg_1 rg_2 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrg_3 rg_2 rg_3 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrg_4 rg_3 rg_4 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrg_5 rg_4 rg_5 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrg_6 rg_5 rg_6 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrg_7 rg_6 rg_7 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrg_8 rg_7 ng VSS sky130_fd_pr__res_high_po w=0.35 l=350
xp2_1 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_2 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_3 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2_4 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
* long pair, lvt for headroom at ss and 0 C
xn1 ng ng e1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 d2 ng e2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes hold the pair drains still against VDD
xn2c pg ngc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one emitter against nine, drawn as a 3x3 plus one
xq1 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2i VSS VSS e9 sky130_fd_pr__pnp_05v5_W3p40L3p40
* r1, 1.7 Mohm, in the same w=0.35 l=350 pieces as the detector loads
xr1_1 e2 r1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr1_5 r1_4 e9 VSS sky130_fd_pr__res_high_po w=0.35 l=350

* output cascode bias
* a main and a cascode copy in series, so the output mains sit at the diode vds
* fed through a grounded nmos mirror, because a sink from e1 lacks headroom at ss and 0 C
xpt_1 nd pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd nd nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns pcas nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_1 pm pm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpbc pcas pcas pm VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ctat branch, vbe over r2
* pc is off the start-up loop, so its units are larger for the dac reference spread
xp5_1 pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp5_2 pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp5_3 pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp5_4 pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
* two copies of n1 near its current density, so v5 sits at vbe
xn5a d5 ng v5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5b d5 ng v5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5ca pc ngc d5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5cb pc ngc d5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* r2, 15.7 Mohm, sets the ctat share so that IDAC x R is flat from 0 to 70 C
xr2_1 v5 r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_3 r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_4 r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_5 r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_6 r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_7 r2_6 r2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_8 r2_7 r2_8 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_9 r2_8 r2_9 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_10 r2_9 r2_10 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_11 r2_10 r2_11 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_12 r2_11 r2_12 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_13 r2_12 r2_13 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_14 r2_13 r2_14 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_15 r2_14 r2_15 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_16 r2_15 r2_16 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_17 r2_16 r2_17 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_18 r2_17 r2_18 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_19 r2_18 r2_19 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_20 r2_19 r2_20 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_21 r2_20 r2_21 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_22 r2_21 r2_22 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_23 r2_22 r2_23 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_24 r2_23 r2_24 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_25 r2_24 r2_25 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_26 r2_25 r2_26 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_27 r2_26 r2_27 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_28 r2_27 r2_28 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_29 r2_28 r2_29 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_30 r2_29 r2_30 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_31 r2_30 r2_31 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_32 r2_31 r2_32 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_33 r2_32 r2_33 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_34 r2_33 r2_34 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_35 r2_34 r2_35 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_36 r2_35 r2_36 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_37 r2_36 r2_37 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_38 r2_37 r2_38 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_39 r2_38 r2_39 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_40 r2_39 r2_40 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_41 r2_40 r2_41 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_42 r2_41 r2_42 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_43 r2_42 r2_43 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_44 r2_43 r2_44 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xr2_45 r2_44 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=350

* detector bias, 13 quarter core currents
* short devices of the unit width keep the gate load on pg small
* l=3 and l=6 carry 5.43 and 2.19 units, within 3 % at every corner
xpd_1 cd pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd_2 cd pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd_3 cd pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdc IDET pcas cd VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* dac reference, four ptat and four ctat units
xpap_1 ca pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpap_2 ca pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpap_3 ca pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpap_4 ca pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpac_1 ca pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpac_2 ca pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpac_3 ca pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpac_4 ca pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpacas IDAC pcas ca VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dac precharge
* while PRE is high, short copies of pg and pc add about twelve times the reference current and
* helper diodes sink it at nearly the bank's current density, so the array gate charges within a
* few microseconds and is left within 10 % of its final current when PRE falls
xpbst bst pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbstc bst pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw IDAC PRE bst VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsw IDAC PRE hlp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhlp_1 hlp hlp VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xhlp_2 hlp hlp VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xhlp_3 hlp hlp VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xhlp_4 hlp hlp VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xhlp_5 hlp hlp VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xhlp_6 hlp hlp VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
* every enable starts from a discharged array
xpdis IDAC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable
* l=1 keeps the off leakage into pg far below a core current at ff and 70 C
xeng pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenc pc EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn ng ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* su is precharged while EN is low and follows VDD through the cap when EN is already high
xsp su EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc VDD su sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* kick pulls pg down until ng shows the core running, then su is held low
xsk pg su sx VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse sx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss su ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wurx_iref
