.subckt dac6 refn refp t0 t1 t2 t3 t4 t5 vclamp dvdd avdd avss

* trim level shifters
xls0 t0 b0 b0b dvdd avdd avss ls18to33
xls1 t1 b1 b1b dvdd avdd avss ls18to33
xls2 t2 b2 b2b dvdd avdd avss ls18to33
xls3 t3 b3 b3b dvdd avdd avss ls18to33
xls4 t4 b4 b4b dvdd avdd avss ls18to33
xls5 t5 b5 b5b dvdd avdd avss ls18to33

* string, tap k at refn + k (refp - refn) / 64
xr0 refn tap1 avss sky130_fd_pr__res_high_po w=5.73 l=1 $ 5.73/1: 130 ohm a unit, 2.1 kohm at mid-scale
xr1 tap1 tap2 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr2 tap2 tap3 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr3 tap3 tap4 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr4 tap4 tap5 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr5 tap5 tap6 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr6 tap6 tap7 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr7 tap7 tap8 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr8 tap8 tap9 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr9 tap9 tap10 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr10 tap10 tap11 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr11 tap11 tap12 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr12 tap12 tap13 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr13 tap13 tap14 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr14 tap14 tap15 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr15 tap15 tap16 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr16 tap16 tap17 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr17 tap17 tap18 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr18 tap18 tap19 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr19 tap19 tap20 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr20 tap20 tap21 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr21 tap21 tap22 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr22 tap22 tap23 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr23 tap23 tap24 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr24 tap24 tap25 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr25 tap25 tap26 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr26 tap26 tap27 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr27 tap27 tap28 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr28 tap28 tap29 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr29 tap29 tap30 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr30 tap30 tap31 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr31 tap31 tap32 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr32 tap32 tap33 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr33 tap33 tap34 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr34 tap34 tap35 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr35 tap35 tap36 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr36 tap36 tap37 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr37 tap37 tap38 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr38 tap38 tap39 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr39 tap39 tap40 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr40 tap40 tap41 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr41 tap41 tap42 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr42 tap42 tap43 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr43 tap43 tap44 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr44 tap44 tap45 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr45 tap45 tap46 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr46 tap46 tap47 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr47 tap47 tap48 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr48 tap48 tap49 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr49 tap49 tap50 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr50 tap50 tap51 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr51 tap51 tap52 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr52 tap52 tap53 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr53 tap53 tap54 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr54 tap54 tap55 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr55 tap55 tap56 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr56 tap56 tap57 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr57 tap57 tap58 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr58 tap58 tap59 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr59 tap59 tap60 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr60 tap60 tap61 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr61 tap61 tap62 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr62 tap62 tap63 avss sky130_fd_pr__res_high_po w=5.73 l=1
xr63 tap63 refp avss sky130_fd_pr__res_high_po w=5.73 l=1

* binary tree, t0 next to the string
* switch wells on refp, so no body effect at 2 V
* a bit at 1 turns on the odd branch
xs1_0 refn b0 n1_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 16/0.5: 0.75 kohm each at vsg 2 V, ss_cold
xs1_1 tap1 b0b n1_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_2 tap2 b0 n1_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_3 tap3 b0b n1_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_4 tap4 b0 n1_2 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_5 tap5 b0b n1_2 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_6 tap6 b0 n1_3 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_7 tap7 b0b n1_3 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_8 tap8 b0 n1_4 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_9 tap9 b0b n1_4 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_10 tap10 b0 n1_5 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_11 tap11 b0b n1_5 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_12 tap12 b0 n1_6 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_13 tap13 b0b n1_6 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_14 tap14 b0 n1_7 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_15 tap15 b0b n1_7 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_16 tap16 b0 n1_8 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_17 tap17 b0b n1_8 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_18 tap18 b0 n1_9 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_19 tap19 b0b n1_9 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_20 tap20 b0 n1_10 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_21 tap21 b0b n1_10 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_22 tap22 b0 n1_11 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_23 tap23 b0b n1_11 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_24 tap24 b0 n1_12 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_25 tap25 b0b n1_12 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_26 tap26 b0 n1_13 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_27 tap27 b0b n1_13 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_28 tap28 b0 n1_14 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_29 tap29 b0b n1_14 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_30 tap30 b0 n1_15 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_31 tap31 b0b n1_15 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_32 tap32 b0 n1_16 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_33 tap33 b0b n1_16 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_34 tap34 b0 n1_17 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_35 tap35 b0b n1_17 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_36 tap36 b0 n1_18 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_37 tap37 b0b n1_18 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_38 tap38 b0 n1_19 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_39 tap39 b0b n1_19 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_40 tap40 b0 n1_20 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_41 tap41 b0b n1_20 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_42 tap42 b0 n1_21 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_43 tap43 b0b n1_21 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_44 tap44 b0 n1_22 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_45 tap45 b0b n1_22 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_46 tap46 b0 n1_23 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_47 tap47 b0b n1_23 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_48 tap48 b0 n1_24 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_49 tap49 b0b n1_24 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_50 tap50 b0 n1_25 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_51 tap51 b0b n1_25 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_52 tap52 b0 n1_26 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_53 tap53 b0b n1_26 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_54 tap54 b0 n1_27 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_55 tap55 b0b n1_27 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_56 tap56 b0 n1_28 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_57 tap57 b0b n1_28 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_58 tap58 b0 n1_29 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_59 tap59 b0b n1_29 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_60 tap60 b0 n1_30 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_61 tap61 b0b n1_30 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_62 tap62 b0 n1_31 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs1_63 tap63 b0b n1_31 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

xs2_0 n1_0 b1 n2_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_1 n1_1 b1b n2_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_2 n1_2 b1 n2_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_3 n1_3 b1b n2_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_4 n1_4 b1 n2_2 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_5 n1_5 b1b n2_2 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_6 n1_6 b1 n2_3 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_7 n1_7 b1b n2_3 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_8 n1_8 b1 n2_4 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_9 n1_9 b1b n2_4 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_10 n1_10 b1 n2_5 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_11 n1_11 b1b n2_5 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_12 n1_12 b1 n2_6 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_13 n1_13 b1b n2_6 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_14 n1_14 b1 n2_7 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_15 n1_15 b1b n2_7 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_16 n1_16 b1 n2_8 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_17 n1_17 b1b n2_8 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_18 n1_18 b1 n2_9 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_19 n1_19 b1b n2_9 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_20 n1_20 b1 n2_10 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_21 n1_21 b1b n2_10 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_22 n1_22 b1 n2_11 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_23 n1_23 b1b n2_11 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_24 n1_24 b1 n2_12 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_25 n1_25 b1b n2_12 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_26 n1_26 b1 n2_13 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_27 n1_27 b1b n2_13 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_28 n1_28 b1 n2_14 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_29 n1_29 b1b n2_14 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_30 n1_30 b1 n2_15 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2_31 n1_31 b1b n2_15 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

xs3_0 n2_0 b2 n3_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_1 n2_1 b2b n3_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_2 n2_2 b2 n3_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_3 n2_3 b2b n3_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_4 n2_4 b2 n3_2 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_5 n2_5 b2b n3_2 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_6 n2_6 b2 n3_3 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_7 n2_7 b2b n3_3 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_8 n2_8 b2 n3_4 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_9 n2_9 b2b n3_4 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_10 n2_10 b2 n3_5 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_11 n2_11 b2b n3_5 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_12 n2_12 b2 n3_6 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_13 n2_13 b2b n3_6 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_14 n2_14 b2 n3_7 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs3_15 n2_15 b2b n3_7 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

xs4_0 n3_0 b3 n4_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs4_1 n3_1 b3b n4_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs4_2 n3_2 b3 n4_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs4_3 n3_3 b3b n4_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs4_4 n3_4 b3 n4_2 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs4_5 n3_5 b3b n4_2 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs4_6 n3_6 b3 n4_3 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs4_7 n3_7 b3b n4_3 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

xs5_0 n4_0 b4 n5_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs5_1 n4_1 b4b n5_0 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs5_2 n4_2 b4 n5_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs5_3 n4_3 b4b n5_1 refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

xs6_0 n5_0 b5 vclamp refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs6_1 n5_1 b5b vclamp refp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

.ends dac6
