.subckt wurx_por VDD VSS POR

* supply sense
* equal currents through four emitters and through 96 behind r2 mark the level, Vbe plus the amplified ptat difference
xrt_1 VDD rt_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_2 rt_1 rt_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_3 rt_2 rt_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_4 rt_3 rt_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_5 rt_4 rt_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_6 rt_5 rt_6 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_7 rt_6 rt_7 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_8 rt_7 rt_8 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_9 rt_8 rt_9 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_10 rt_9 rt_10 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_11 rt_10 rt_11 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_12 rt_11 rt_12 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_13 rt_12 rt_13 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_14 rt_13 rt_14 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_15 rt_14 rt_15 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_16 rt_15 rt_16 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_17 rt_16 rt_17 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_18 rt_17 rt_18 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_19 rt_18 rt_19 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_20 rt_19 rt_20 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_21 rt_20 rt_21 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_22 rt_21 rt_22 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_23 rt_22 rt_23 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_24 rt_23 rt_24 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_25 rt_24 rt_25 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_26 rt_25 rt_26 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_27 rt_26 rt_27 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_28 rt_27 rt_28 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_29 rt_28 rt_29 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_30 rt_29 rt_30 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_31 rt_30 rt_31 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_32 rt_31 rt_32 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_33 rt_32 rt_33 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_34 rt_33 rt_34 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_35 rt_34 rt_35 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrt_36 rt_35 top VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xra_1 top ra_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xra_2 ra_1 ra_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xra_3 ra_2 ra_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xra_4 ra_3 ra_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xra_5 ra_4 ra_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xra_6 ra_5 ra_6 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xra_7 ra_6 e1 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xq1_1 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_2 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_3 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_4 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xrb_1 top rb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrb_2 rb_1 rb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrb_3 rb_2 rb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrb_4 rb_3 rb_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrb_5 rb_4 rb_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrb_6 rb_5 rb_6 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrb_7 rb_6 x2 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xr2_1 x2 r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xr2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xr2_3 r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xr2_4 r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xr2_5 r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xr2_6 r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xr2_7 r2_6 e2 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xq2_1 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_25 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_26 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_27 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_28 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_29 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_30 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_31 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_32 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_33 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_34 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_35 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_36 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_37 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_38 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_39 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_40 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_41 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_42 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_43 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_44 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_45 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_46 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_47 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_48 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_49 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_50 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_51 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_52 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_53 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_54 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_55 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_56 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_57 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_58 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_59 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_60 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_61 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_62 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_63 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_64 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_65 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_66 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_67 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_68 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_69 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_70 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_71 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_72 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_73 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_74 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_75 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_76 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_77 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_78 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_79 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_80 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_81 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_82 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_83 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_84 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_85 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_86 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_87 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_88 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_89 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_90 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_91 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_92 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_93 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_94 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_95 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_96 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator
* tail fed from VDD through rc, so the comparator works before the hold-off reference has started
xrc_1 VDD rc_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_2 rc_1 rc_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_3 rc_2 rc_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_4 rc_3 rc_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_5 rc_4 rc_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_6 rc_5 rc_6 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_7 rc_6 rc_7 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_8 rc_7 rc_8 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_9 rc_8 rc_9 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_10 rc_9 rc_10 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_11 rc_10 rc_11 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_12 rc_11 rc_12 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_13 rc_12 rc_13 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_14 rc_13 rc_14 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_15 rc_14 rc_15 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_16 rc_15 rc_16 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_17 rc_16 rc_17 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_18 rc_17 rc_18 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_19 rc_18 rc_19 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_20 rc_19 rc_20 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_21 rc_20 rc_21 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_22 rc_21 rc_22 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_23 rc_22 rc_23 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_24 rc_23 rc_24 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_25 rc_24 rc_25 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_26 rc_25 rc_26 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_27 rc_26 rc_27 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_28 rc_27 rc_28 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_29 rc_28 rc_29 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_30 rc_29 rc_30 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_31 rc_30 rc_31 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_32 rc_31 rc_32 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_33 rc_32 rc_33 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_34 rc_33 rc_34 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_35 rc_34 rc_35 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_36 rc_35 rc_36 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_37 rc_36 rc_37 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_38 rc_37 rc_38 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_39 rc_38 rc_39 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrc_40 rc_39 tail VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xp3_1 low x2 tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_2 low x2 tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_3 low x2 tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_4 low x2 tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_1 nb e1 tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_2 nb e1 tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_3 nb e1 tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_4 nb e1 tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn4_a1 nb nb n4_a1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_a2 n4_a1 nb n4_a2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_a3 n4_a2 nb n4_a3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_a4 n4_a3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_b1 nb nb n4_b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_b2 n4_b1 nb n4_b2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_b3 n4_b2 nb n4_b3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_b4 n4_b3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_c1 nb nb n4_c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_c2 n4_c1 nb n4_c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_c3 n4_c2 nb n4_c3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_c4 n4_c3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_d1 nb nb n4_d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_d2 n4_d1 nb n4_d2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_d3 n4_d2 nb n4_d3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_d4 n4_d3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_a1 low nb n3_a1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_a2 n3_a1 nb n3_a2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_a3 n3_a2 nb n3_a3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_a4 n3_a3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_b1 low nb n3_b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_b2 n3_b1 nb n3_b2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_b3 n3_b2 nb n3_b3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_b4 n3_b3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_c1 low nb n3_c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_c2 n3_c1 nb n3_c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_c3 n3_c2 nb n3_c3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_c4 n3_c3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_d1 low nb n3_d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_d2 n3_d1 nb n3_d2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_d3 n3_d2 nb n3_d3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_d4 n3_d3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold-off reference, ptat
xpa_1 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_2 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_3 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_4 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_1 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_2 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_3 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb_4 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna_1 ng ng ea VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna_2 ng ng ea VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb_1 pg ng sd VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb_2 pg ng sd VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqa VSS VSS ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xrp_1 sd rp_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_2 rp_1 rp_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_3 rp_2 rp_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_4 rp_3 rp_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_5 rp_4 rp_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_6 rp_5 rp_6 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_7 rp_6 rp_7 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_8 rp_7 rp_8 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_9 rp_8 rp_9 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_10 rp_9 rp_10 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_11 rp_10 rp_11 VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xrp_12 rp_11 eb VSS sky130_fd_pr__res_high_po w=0.35 l=1900
xqb_1 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb_2 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb_3 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb_4 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb_5 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb_6 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb_7 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb_8 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
* kicked through the comparator output while the supply is below the level
xsu pg low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold-off
xph_1 hold pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph_2 hold pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph_3 hold pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph_4 hold pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr hold low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch hold VSS sky130_fd_pr__cap_mim_m3_1 w=62 l=62
* past the inverter threshold hold is pulled to VDD, so the inverter does not idle half on
* weaker than xnr, so a supply dip below the level still clears it
xpf hold ob VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xia_p ob hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia_n ob hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib_p oc ob VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib_n oc ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout oc VSS VSS VDD VDD POR sky130_fd_sc_hd__inv_1

.ends wurx_por
