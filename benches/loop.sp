loop gain of the column buffer with the bus load, farthest and nearest column
.include ../design/ota5t.spice
.include ../design/tgate_bus.spice
.include ../design/tgate_sense.spice
.include ../design/tgate_local.spice
.include ../design/tgate_read.spice
.include ../design/bus.spice
.include ../design/cds.spice

* cf with a series high-po resistor: the zero damps the far-end ringing
.param cf_side=12 rz_length=40
.param level=1.7 select_1=1 select_128=0

.subckt bias ibias nbias avdd avss
xdiode ibias nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
rtie ibias nbias 10
xdecouple nbias avss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias

* supplies and references
vavss avss 0 0
vavdd supply 0 {vdd}
ravdd supply avdd 0.5
iref avdd ibias 10u
xbias ibias nbias avdd avss bias
vclamp vclamp_source 0 2.0
rclamp vclamp_source vclamp 8k
vpark park_source 0 1.7
rpark park_source park 1k

* column 1, farthest
xread_1 hold_1 inp_1 avdd avss avdd avss tgate_read
cinp_1 inp_1 avss {100f*sw_fox_cap}
xbuffer_1 inp_1 gate_1 out_1 en_1 enb_1 nbias avdd avss ota5t
vz_1 gate_1 inn_1 dc 0 ac 0
iz_1 0 gate_1 dc 0 ac 0
xcf_1 out_1 cfz_1 sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}
xrz_1 cfz_1 inn_1 avss sky130_fd_pr__res_high_po w=0.35 l={rz_length}
xs3_1 out_1 inn_1 avss avdd avdd avss tgate_local
xs5_1 out_1 b1 busen_1 busenb_1 avdd avss tgate_bus
xs6_1 inn_1 s1 busen_1 busenb_1 avdd avss tgate_sense
ven_1 en_1_source 0 {vdd*select_1}
ren_1 en_1_source en_1 100
venb_1 enb_1_source 0 {vdd*(1-select_1)}
renb_1 enb_1_source enb_1 100
vbusen_1 busen_1_source 0 {vdd*select_1}
rbusen_1 busen_1_source busen_1 100
vbusenb_1 busenb_1_source 0 {vdd*(1-select_1)}
rbusenb_1 busenb_1_source busenb_1 100
vin_1 hold_1_source 0 dc {level} ac 0
rin_1 hold_1_source hold_1 1k
xhold_1 hold_1 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2

* column 128, nearest
xread_128 hold_128 inp_128 avdd avss avdd avss tgate_read
cinp_128 inp_128 avss {100f*sw_fox_cap}
xbuffer_128 inp_128 gate_128 out_128 en_128 enb_128 nbias avdd avss ota5t
vz_128 gate_128 inn_128 dc 0 ac 0
iz_128 0 gate_128 dc 0 ac 0
xcf_128 out_128 cfz_128 sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}
xrz_128 cfz_128 inn_128 avss sky130_fd_pr__res_high_po w=0.35 l={rz_length}
xs3_128 out_128 inn_128 avss avdd avdd avss tgate_local
xs5_128 out_128 b32 busen_128 busenb_128 avdd avss tgate_bus
xs6_128 inn_128 s32 busen_128 busenb_128 avdd avss tgate_sense
ven_128 en_128_source 0 {vdd*select_128}
ren_128 en_128_source en_128 100
venb_128 enb_128_source 0 {vdd*(1-select_128)}
renb_128 enb_128_source enb_128 100
vbusen_128 busen_128_source 0 {vdd*select_128}
rbusen_128 busen_128_source busen_128 100
vbusenb_128 busenb_128_source 0 {vdd*(1-select_128)}
rbusenb_128 busenb_128_source busenb_128 100
vin_128 hold_128_source 0 dc {level} ac 0
rin_128 hold_128_source hold_128 1k
xhold_128 hold_128 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2

* bus and sampler, clamp closed
xbus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss bus
xcds far cds_out vclamp avdd avss avdd avss cds
xadc avss cds_out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* idle columns
xidle_s5_2 park b1 avss avdd avdd avss tgate_bus
xidle_s6_2 park s1 avss avdd avdd avss tgate_sense
xidle_s5_3 park b1 avss avdd avdd avss tgate_bus
xidle_s6_3 park s1 avss avdd avdd avss tgate_sense
xidle_s5_4 park b1 avss avdd avdd avss tgate_bus
xidle_s6_4 park s1 avss avdd avdd avss tgate_sense
xidle_s5_5 park b2 avss avdd avdd avss tgate_bus
xidle_s6_5 park s2 avss avdd avdd avss tgate_sense
xidle_s5_6 park b2 avss avdd avdd avss tgate_bus
xidle_s6_6 park s2 avss avdd avdd avss tgate_sense
xidle_s5_7 park b2 avss avdd avdd avss tgate_bus
xidle_s6_7 park s2 avss avdd avdd avss tgate_sense
xidle_s5_8 park b2 avss avdd avdd avss tgate_bus
xidle_s6_8 park s2 avss avdd avdd avss tgate_sense
xidle_s5_9 park b3 avss avdd avdd avss tgate_bus
xidle_s6_9 park s3 avss avdd avdd avss tgate_sense
xidle_s5_10 park b3 avss avdd avdd avss tgate_bus
xidle_s6_10 park s3 avss avdd avdd avss tgate_sense
xidle_s5_11 park b3 avss avdd avdd avss tgate_bus
xidle_s6_11 park s3 avss avdd avdd avss tgate_sense
xidle_s5_12 park b3 avss avdd avdd avss tgate_bus
xidle_s6_12 park s3 avss avdd avdd avss tgate_sense
xidle_s5_13 park b4 avss avdd avdd avss tgate_bus
xidle_s6_13 park s4 avss avdd avdd avss tgate_sense
xidle_s5_14 park b4 avss avdd avdd avss tgate_bus
xidle_s6_14 park s4 avss avdd avdd avss tgate_sense
xidle_s5_15 park b4 avss avdd avdd avss tgate_bus
xidle_s6_15 park s4 avss avdd avdd avss tgate_sense
xidle_s5_16 park b4 avss avdd avdd avss tgate_bus
xidle_s6_16 park s4 avss avdd avdd avss tgate_sense
xidle_s5_17 park b5 avss avdd avdd avss tgate_bus
xidle_s6_17 park s5 avss avdd avdd avss tgate_sense
xidle_s5_18 park b5 avss avdd avdd avss tgate_bus
xidle_s6_18 park s5 avss avdd avdd avss tgate_sense
xidle_s5_19 park b5 avss avdd avdd avss tgate_bus
xidle_s6_19 park s5 avss avdd avdd avss tgate_sense
xidle_s5_20 park b5 avss avdd avdd avss tgate_bus
xidle_s6_20 park s5 avss avdd avdd avss tgate_sense
xidle_s5_21 park b6 avss avdd avdd avss tgate_bus
xidle_s6_21 park s6 avss avdd avdd avss tgate_sense
xidle_s5_22 park b6 avss avdd avdd avss tgate_bus
xidle_s6_22 park s6 avss avdd avdd avss tgate_sense
xidle_s5_23 park b6 avss avdd avdd avss tgate_bus
xidle_s6_23 park s6 avss avdd avdd avss tgate_sense
xidle_s5_24 park b6 avss avdd avdd avss tgate_bus
xidle_s6_24 park s6 avss avdd avdd avss tgate_sense
xidle_s5_25 park b7 avss avdd avdd avss tgate_bus
xidle_s6_25 park s7 avss avdd avdd avss tgate_sense
xidle_s5_26 park b7 avss avdd avdd avss tgate_bus
xidle_s6_26 park s7 avss avdd avdd avss tgate_sense
xidle_s5_27 park b7 avss avdd avdd avss tgate_bus
xidle_s6_27 park s7 avss avdd avdd avss tgate_sense
xidle_s5_28 park b7 avss avdd avdd avss tgate_bus
xidle_s6_28 park s7 avss avdd avdd avss tgate_sense
xidle_s5_29 park b8 avss avdd avdd avss tgate_bus
xidle_s6_29 park s8 avss avdd avdd avss tgate_sense
xidle_s5_30 park b8 avss avdd avdd avss tgate_bus
xidle_s6_30 park s8 avss avdd avdd avss tgate_sense
xidle_s5_31 park b8 avss avdd avdd avss tgate_bus
xidle_s6_31 park s8 avss avdd avdd avss tgate_sense
xidle_s5_32 park b8 avss avdd avdd avss tgate_bus
xidle_s6_32 park s8 avss avdd avdd avss tgate_sense
xidle_s5_33 park b9 avss avdd avdd avss tgate_bus
xidle_s6_33 park s9 avss avdd avdd avss tgate_sense
xidle_s5_34 park b9 avss avdd avdd avss tgate_bus
xidle_s6_34 park s9 avss avdd avdd avss tgate_sense
xidle_s5_35 park b9 avss avdd avdd avss tgate_bus
xidle_s6_35 park s9 avss avdd avdd avss tgate_sense
xidle_s5_36 park b9 avss avdd avdd avss tgate_bus
xidle_s6_36 park s9 avss avdd avdd avss tgate_sense
xidle_s5_37 park b10 avss avdd avdd avss tgate_bus
xidle_s6_37 park s10 avss avdd avdd avss tgate_sense
xidle_s5_38 park b10 avss avdd avdd avss tgate_bus
xidle_s6_38 park s10 avss avdd avdd avss tgate_sense
xidle_s5_39 park b10 avss avdd avdd avss tgate_bus
xidle_s6_39 park s10 avss avdd avdd avss tgate_sense
xidle_s5_40 park b10 avss avdd avdd avss tgate_bus
xidle_s6_40 park s10 avss avdd avdd avss tgate_sense
xidle_s5_41 park b11 avss avdd avdd avss tgate_bus
xidle_s6_41 park s11 avss avdd avdd avss tgate_sense
xidle_s5_42 park b11 avss avdd avdd avss tgate_bus
xidle_s6_42 park s11 avss avdd avdd avss tgate_sense
xidle_s5_43 park b11 avss avdd avdd avss tgate_bus
xidle_s6_43 park s11 avss avdd avdd avss tgate_sense
xidle_s5_44 park b11 avss avdd avdd avss tgate_bus
xidle_s6_44 park s11 avss avdd avdd avss tgate_sense
xidle_s5_45 park b12 avss avdd avdd avss tgate_bus
xidle_s6_45 park s12 avss avdd avdd avss tgate_sense
xidle_s5_46 park b12 avss avdd avdd avss tgate_bus
xidle_s6_46 park s12 avss avdd avdd avss tgate_sense
xidle_s5_47 park b12 avss avdd avdd avss tgate_bus
xidle_s6_47 park s12 avss avdd avdd avss tgate_sense
xidle_s5_48 park b12 avss avdd avdd avss tgate_bus
xidle_s6_48 park s12 avss avdd avdd avss tgate_sense
xidle_s5_49 park b13 avss avdd avdd avss tgate_bus
xidle_s6_49 park s13 avss avdd avdd avss tgate_sense
xidle_s5_50 park b13 avss avdd avdd avss tgate_bus
xidle_s6_50 park s13 avss avdd avdd avss tgate_sense
xidle_s5_51 park b13 avss avdd avdd avss tgate_bus
xidle_s6_51 park s13 avss avdd avdd avss tgate_sense
xidle_s5_52 park b13 avss avdd avdd avss tgate_bus
xidle_s6_52 park s13 avss avdd avdd avss tgate_sense
xidle_s5_53 park b14 avss avdd avdd avss tgate_bus
xidle_s6_53 park s14 avss avdd avdd avss tgate_sense
xidle_s5_54 park b14 avss avdd avdd avss tgate_bus
xidle_s6_54 park s14 avss avdd avdd avss tgate_sense
xidle_s5_55 park b14 avss avdd avdd avss tgate_bus
xidle_s6_55 park s14 avss avdd avdd avss tgate_sense
xidle_s5_56 park b14 avss avdd avdd avss tgate_bus
xidle_s6_56 park s14 avss avdd avdd avss tgate_sense
xidle_s5_57 park b15 avss avdd avdd avss tgate_bus
xidle_s6_57 park s15 avss avdd avdd avss tgate_sense
xidle_s5_58 park b15 avss avdd avdd avss tgate_bus
xidle_s6_58 park s15 avss avdd avdd avss tgate_sense
xidle_s5_59 park b15 avss avdd avdd avss tgate_bus
xidle_s6_59 park s15 avss avdd avdd avss tgate_sense
xidle_s5_60 park b15 avss avdd avdd avss tgate_bus
xidle_s6_60 park s15 avss avdd avdd avss tgate_sense
xidle_s5_61 park b16 avss avdd avdd avss tgate_bus
xidle_s6_61 park s16 avss avdd avdd avss tgate_sense
xidle_s5_62 park b16 avss avdd avdd avss tgate_bus
xidle_s6_62 park s16 avss avdd avdd avss tgate_sense
xidle_s5_63 park b16 avss avdd avdd avss tgate_bus
xidle_s6_63 park s16 avss avdd avdd avss tgate_sense
xidle_s5_64 park b16 avss avdd avdd avss tgate_bus
xidle_s6_64 park s16 avss avdd avdd avss tgate_sense
xidle_s5_65 park b17 avss avdd avdd avss tgate_bus
xidle_s6_65 park s17 avss avdd avdd avss tgate_sense
xidle_s5_66 park b17 avss avdd avdd avss tgate_bus
xidle_s6_66 park s17 avss avdd avdd avss tgate_sense
xidle_s5_67 park b17 avss avdd avdd avss tgate_bus
xidle_s6_67 park s17 avss avdd avdd avss tgate_sense
xidle_s5_68 park b17 avss avdd avdd avss tgate_bus
xidle_s6_68 park s17 avss avdd avdd avss tgate_sense
xidle_s5_69 park b18 avss avdd avdd avss tgate_bus
xidle_s6_69 park s18 avss avdd avdd avss tgate_sense
xidle_s5_70 park b18 avss avdd avdd avss tgate_bus
xidle_s6_70 park s18 avss avdd avdd avss tgate_sense
xidle_s5_71 park b18 avss avdd avdd avss tgate_bus
xidle_s6_71 park s18 avss avdd avdd avss tgate_sense
xidle_s5_72 park b18 avss avdd avdd avss tgate_bus
xidle_s6_72 park s18 avss avdd avdd avss tgate_sense
xidle_s5_73 park b19 avss avdd avdd avss tgate_bus
xidle_s6_73 park s19 avss avdd avdd avss tgate_sense
xidle_s5_74 park b19 avss avdd avdd avss tgate_bus
xidle_s6_74 park s19 avss avdd avdd avss tgate_sense
xidle_s5_75 park b19 avss avdd avdd avss tgate_bus
xidle_s6_75 park s19 avss avdd avdd avss tgate_sense
xidle_s5_76 park b19 avss avdd avdd avss tgate_bus
xidle_s6_76 park s19 avss avdd avdd avss tgate_sense
xidle_s5_77 park b20 avss avdd avdd avss tgate_bus
xidle_s6_77 park s20 avss avdd avdd avss tgate_sense
xidle_s5_78 park b20 avss avdd avdd avss tgate_bus
xidle_s6_78 park s20 avss avdd avdd avss tgate_sense
xidle_s5_79 park b20 avss avdd avdd avss tgate_bus
xidle_s6_79 park s20 avss avdd avdd avss tgate_sense
xidle_s5_80 park b20 avss avdd avdd avss tgate_bus
xidle_s6_80 park s20 avss avdd avdd avss tgate_sense
xidle_s5_81 park b21 avss avdd avdd avss tgate_bus
xidle_s6_81 park s21 avss avdd avdd avss tgate_sense
xidle_s5_82 park b21 avss avdd avdd avss tgate_bus
xidle_s6_82 park s21 avss avdd avdd avss tgate_sense
xidle_s5_83 park b21 avss avdd avdd avss tgate_bus
xidle_s6_83 park s21 avss avdd avdd avss tgate_sense
xidle_s5_84 park b21 avss avdd avdd avss tgate_bus
xidle_s6_84 park s21 avss avdd avdd avss tgate_sense
xidle_s5_85 park b22 avss avdd avdd avss tgate_bus
xidle_s6_85 park s22 avss avdd avdd avss tgate_sense
xidle_s5_86 park b22 avss avdd avdd avss tgate_bus
xidle_s6_86 park s22 avss avdd avdd avss tgate_sense
xidle_s5_87 park b22 avss avdd avdd avss tgate_bus
xidle_s6_87 park s22 avss avdd avdd avss tgate_sense
xidle_s5_88 park b22 avss avdd avdd avss tgate_bus
xidle_s6_88 park s22 avss avdd avdd avss tgate_sense
xidle_s5_89 park b23 avss avdd avdd avss tgate_bus
xidle_s6_89 park s23 avss avdd avdd avss tgate_sense
xidle_s5_90 park b23 avss avdd avdd avss tgate_bus
xidle_s6_90 park s23 avss avdd avdd avss tgate_sense
xidle_s5_91 park b23 avss avdd avdd avss tgate_bus
xidle_s6_91 park s23 avss avdd avdd avss tgate_sense
xidle_s5_92 park b23 avss avdd avdd avss tgate_bus
xidle_s6_92 park s23 avss avdd avdd avss tgate_sense
xidle_s5_93 park b24 avss avdd avdd avss tgate_bus
xidle_s6_93 park s24 avss avdd avdd avss tgate_sense
xidle_s5_94 park b24 avss avdd avdd avss tgate_bus
xidle_s6_94 park s24 avss avdd avdd avss tgate_sense
xidle_s5_95 park b24 avss avdd avdd avss tgate_bus
xidle_s6_95 park s24 avss avdd avdd avss tgate_sense
xidle_s5_96 park b24 avss avdd avdd avss tgate_bus
xidle_s6_96 park s24 avss avdd avdd avss tgate_sense
xidle_s5_97 park b25 avss avdd avdd avss tgate_bus
xidle_s6_97 park s25 avss avdd avdd avss tgate_sense
xidle_s5_98 park b25 avss avdd avdd avss tgate_bus
xidle_s6_98 park s25 avss avdd avdd avss tgate_sense
xidle_s5_99 park b25 avss avdd avdd avss tgate_bus
xidle_s6_99 park s25 avss avdd avdd avss tgate_sense
xidle_s5_100 park b25 avss avdd avdd avss tgate_bus
xidle_s6_100 park s25 avss avdd avdd avss tgate_sense
xidle_s5_101 park b26 avss avdd avdd avss tgate_bus
xidle_s6_101 park s26 avss avdd avdd avss tgate_sense
xidle_s5_102 park b26 avss avdd avdd avss tgate_bus
xidle_s6_102 park s26 avss avdd avdd avss tgate_sense
xidle_s5_103 park b26 avss avdd avdd avss tgate_bus
xidle_s6_103 park s26 avss avdd avdd avss tgate_sense
xidle_s5_104 park b26 avss avdd avdd avss tgate_bus
xidle_s6_104 park s26 avss avdd avdd avss tgate_sense
xidle_s5_105 park b27 avss avdd avdd avss tgate_bus
xidle_s6_105 park s27 avss avdd avdd avss tgate_sense
xidle_s5_106 park b27 avss avdd avdd avss tgate_bus
xidle_s6_106 park s27 avss avdd avdd avss tgate_sense
xidle_s5_107 park b27 avss avdd avdd avss tgate_bus
xidle_s6_107 park s27 avss avdd avdd avss tgate_sense
xidle_s5_108 park b27 avss avdd avdd avss tgate_bus
xidle_s6_108 park s27 avss avdd avdd avss tgate_sense
xidle_s5_109 park b28 avss avdd avdd avss tgate_bus
xidle_s6_109 park s28 avss avdd avdd avss tgate_sense
xidle_s5_110 park b28 avss avdd avdd avss tgate_bus
xidle_s6_110 park s28 avss avdd avdd avss tgate_sense
xidle_s5_111 park b28 avss avdd avdd avss tgate_bus
xidle_s6_111 park s28 avss avdd avdd avss tgate_sense
xidle_s5_112 park b28 avss avdd avdd avss tgate_bus
xidle_s6_112 park s28 avss avdd avdd avss tgate_sense
xidle_s5_113 park b29 avss avdd avdd avss tgate_bus
xidle_s6_113 park s29 avss avdd avdd avss tgate_sense
xidle_s5_114 park b29 avss avdd avdd avss tgate_bus
xidle_s6_114 park s29 avss avdd avdd avss tgate_sense
xidle_s5_115 park b29 avss avdd avdd avss tgate_bus
xidle_s6_115 park s29 avss avdd avdd avss tgate_sense
xidle_s5_116 park b29 avss avdd avdd avss tgate_bus
xidle_s6_116 park s29 avss avdd avdd avss tgate_sense
xidle_s5_117 park b30 avss avdd avdd avss tgate_bus
xidle_s6_117 park s30 avss avdd avdd avss tgate_sense
xidle_s5_118 park b30 avss avdd avdd avss tgate_bus
xidle_s6_118 park s30 avss avdd avdd avss tgate_sense
xidle_s5_119 park b30 avss avdd avdd avss tgate_bus
xidle_s6_119 park s30 avss avdd avdd avss tgate_sense
xidle_s5_120 park b30 avss avdd avdd avss tgate_bus
xidle_s6_120 park s30 avss avdd avdd avss tgate_sense
xidle_s5_121 park b31 avss avdd avdd avss tgate_bus
xidle_s6_121 park s31 avss avdd avdd avss tgate_sense
xidle_s5_122 park b31 avss avdd avdd avss tgate_bus
xidle_s6_122 park s31 avss avdd avdd avss tgate_sense
xidle_s5_123 park b31 avss avdd avdd avss tgate_bus
xidle_s6_123 park s31 avss avdd avdd avss tgate_sense
xidle_s5_124 park b31 avss avdd avdd avss tgate_bus
xidle_s6_124 park s31 avss avdd avdd avss tgate_sense
xidle_s5_126 park b32 avss avdd avdd avss tgate_bus
xidle_s6_126 park s32 avss avdd avdd avss tgate_sense
xidle_s5_127 park b32 avss avdd avdd avss tgate_bus
xidle_s6_127 park s32 avss avdd avdd avss tgate_sense
xidle_s5_128 park b32 avss avdd avdd avss tgate_bus
xidle_s6_128 park s32 avss avdd avdd avss tgate_sense

* the loop is broken at the inn gate by a series voltage and a shunt current injection (vz, iz), and
* the two loop gains are combined as T = (Tv Ti - 1)/(Tv + Ti + 2), which keeps the loading on both sides
.control
set pm_list = ( )
set peaking_list = ( )
save far inp_1 inp_128 inn_1 gate_1 inn_128 gate_128 vz_1#branch vz_128#branch
alterparam select_1=1
alterparam select_128=0
alterparam level=1.2
reset
alter @vz_1[acmag]=1
alter @iz_1[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_1)/v(gate_1)
set voltage_run = $curplot
alter @vz_1[acmag]=0
alter @iz_1[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_1)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c1_1v2 when loop_mag=1 fall=1
meas ac phase_c1_1v2 find loop_phase at=ugf_c1_1v2
let pm_c1_1v2 = 180 + phase_c1_1v2
let gain_c1_1v2 = db(loop_mag[0])
echo "pm_c1_1v2_deg = $&pm_c1_1v2"
let ugf_c1_1v2_mhz = ugf_c1_1v2/1e6
echo "ugf_c1_1v2_mhz = $&ugf_c1_1v2_mhz"
set pm_list = ( $pm_list $&pm_c1_1v2 )
alter @iz_1[acmag]=0
alter @vin_1[acmag]=1
ac dec 40 10k 2g
let peaking_c1_1v2 = db(vecmax(mag(v(far)/v(inp_1))))
echo "far_peaking_c1_1v2_db = $&peaking_c1_1v2"
set peaking_list = ( $peaking_list $&peaking_c1_1v2 )
alter @vin_1[acmag]=0
alterparam level=1.45
reset
alter @vz_1[acmag]=1
alter @iz_1[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_1)/v(gate_1)
set voltage_run = $curplot
alter @vz_1[acmag]=0
alter @iz_1[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_1)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c1_1v45 when loop_mag=1 fall=1
meas ac phase_c1_1v45 find loop_phase at=ugf_c1_1v45
let pm_c1_1v45 = 180 + phase_c1_1v45
let gain_c1_1v45 = db(loop_mag[0])
echo "pm_c1_1v45_deg = $&pm_c1_1v45"
let ugf_c1_1v45_mhz = ugf_c1_1v45/1e6
echo "ugf_c1_1v45_mhz = $&ugf_c1_1v45_mhz"
set pm_list = ( $pm_list $&pm_c1_1v45 )
alter @iz_1[acmag]=0
alter @vin_1[acmag]=1
ac dec 40 10k 2g
let peaking_c1_1v45 = db(vecmax(mag(v(far)/v(inp_1))))
echo "far_peaking_c1_1v45_db = $&peaking_c1_1v45"
set peaking_list = ( $peaking_list $&peaking_c1_1v45 )
alter @vin_1[acmag]=0
alterparam level=1.7
reset
alter @vz_1[acmag]=1
alter @iz_1[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_1)/v(gate_1)
set voltage_run = $curplot
alter @vz_1[acmag]=0
alter @iz_1[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_1)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c1_1v7 when loop_mag=1 fall=1
meas ac phase_c1_1v7 find loop_phase at=ugf_c1_1v7
let pm_c1_1v7 = 180 + phase_c1_1v7
let gain_c1_1v7 = db(loop_mag[0])
echo "pm_c1_1v7_deg = $&pm_c1_1v7"
let ugf_c1_1v7_mhz = ugf_c1_1v7/1e6
echo "ugf_c1_1v7_mhz = $&ugf_c1_1v7_mhz"
set pm_list = ( $pm_list $&pm_c1_1v7 )
alter @iz_1[acmag]=0
alter @vin_1[acmag]=1
ac dec 40 10k 2g
let peaking_c1_1v7 = db(vecmax(mag(v(far)/v(inp_1))))
echo "far_peaking_c1_1v7_db = $&peaking_c1_1v7"
set peaking_list = ( $peaking_list $&peaking_c1_1v7 )
alter @vin_1[acmag]=0
alterparam level=1.95
reset
alter @vz_1[acmag]=1
alter @iz_1[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_1)/v(gate_1)
set voltage_run = $curplot
alter @vz_1[acmag]=0
alter @iz_1[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_1)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c1_1v95 when loop_mag=1 fall=1
meas ac phase_c1_1v95 find loop_phase at=ugf_c1_1v95
let pm_c1_1v95 = 180 + phase_c1_1v95
let gain_c1_1v95 = db(loop_mag[0])
echo "pm_c1_1v95_deg = $&pm_c1_1v95"
let ugf_c1_1v95_mhz = ugf_c1_1v95/1e6
echo "ugf_c1_1v95_mhz = $&ugf_c1_1v95_mhz"
set pm_list = ( $pm_list $&pm_c1_1v95 )
alter @iz_1[acmag]=0
alter @vin_1[acmag]=1
ac dec 40 10k 2g
let peaking_c1_1v95 = db(vecmax(mag(v(far)/v(inp_1))))
echo "far_peaking_c1_1v95_db = $&peaking_c1_1v95"
set peaking_list = ( $peaking_list $&peaking_c1_1v95 )
alter @vin_1[acmag]=0
alterparam level=2.2
reset
alter @vz_1[acmag]=1
alter @iz_1[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_1)/v(gate_1)
set voltage_run = $curplot
alter @vz_1[acmag]=0
alter @iz_1[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_1)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c1_2v2 when loop_mag=1 fall=1
meas ac phase_c1_2v2 find loop_phase at=ugf_c1_2v2
let pm_c1_2v2 = 180 + phase_c1_2v2
let gain_c1_2v2 = db(loop_mag[0])
echo "pm_c1_2v2_deg = $&pm_c1_2v2"
let ugf_c1_2v2_mhz = ugf_c1_2v2/1e6
echo "ugf_c1_2v2_mhz = $&ugf_c1_2v2_mhz"
set pm_list = ( $pm_list $&pm_c1_2v2 )
alter @iz_1[acmag]=0
alter @vin_1[acmag]=1
ac dec 40 10k 2g
let peaking_c1_2v2 = db(vecmax(mag(v(far)/v(inp_1))))
echo "far_peaking_c1_2v2_db = $&peaking_c1_2v2"
set peaking_list = ( $peaking_list $&peaking_c1_2v2 )
alter @vin_1[acmag]=0
alterparam select_1=0
alterparam select_128=1
alterparam level=1.2
reset
alter @vz_128[acmag]=1
alter @iz_128[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_128)/v(gate_128)
set voltage_run = $curplot
alter @vz_128[acmag]=0
alter @iz_128[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_128)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c128_1v2 when loop_mag=1 fall=1
meas ac phase_c128_1v2 find loop_phase at=ugf_c128_1v2
let pm_c128_1v2 = 180 + phase_c128_1v2
let gain_c128_1v2 = db(loop_mag[0])
echo "pm_c128_1v2_deg = $&pm_c128_1v2"
let ugf_c128_1v2_mhz = ugf_c128_1v2/1e6
echo "ugf_c128_1v2_mhz = $&ugf_c128_1v2_mhz"
set pm_list = ( $pm_list $&pm_c128_1v2 )
alter @iz_128[acmag]=0
alter @vin_128[acmag]=1
ac dec 40 10k 2g
let peaking_c128_1v2 = db(vecmax(mag(v(far)/v(inp_128))))
echo "far_peaking_c128_1v2_db = $&peaking_c128_1v2"
set peaking_list = ( $peaking_list $&peaking_c128_1v2 )
alter @vin_128[acmag]=0
alterparam level=1.45
reset
alter @vz_128[acmag]=1
alter @iz_128[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_128)/v(gate_128)
set voltage_run = $curplot
alter @vz_128[acmag]=0
alter @iz_128[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_128)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c128_1v45 when loop_mag=1 fall=1
meas ac phase_c128_1v45 find loop_phase at=ugf_c128_1v45
let pm_c128_1v45 = 180 + phase_c128_1v45
let gain_c128_1v45 = db(loop_mag[0])
echo "pm_c128_1v45_deg = $&pm_c128_1v45"
let ugf_c128_1v45_mhz = ugf_c128_1v45/1e6
echo "ugf_c128_1v45_mhz = $&ugf_c128_1v45_mhz"
set pm_list = ( $pm_list $&pm_c128_1v45 )
alter @iz_128[acmag]=0
alter @vin_128[acmag]=1
ac dec 40 10k 2g
let peaking_c128_1v45 = db(vecmax(mag(v(far)/v(inp_128))))
echo "far_peaking_c128_1v45_db = $&peaking_c128_1v45"
set peaking_list = ( $peaking_list $&peaking_c128_1v45 )
alter @vin_128[acmag]=0
alterparam level=1.7
reset
alter @vz_128[acmag]=1
alter @iz_128[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_128)/v(gate_128)
set voltage_run = $curplot
alter @vz_128[acmag]=0
alter @iz_128[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_128)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c128_1v7 when loop_mag=1 fall=1
meas ac phase_c128_1v7 find loop_phase at=ugf_c128_1v7
let pm_c128_1v7 = 180 + phase_c128_1v7
let gain_c128_1v7 = db(loop_mag[0])
echo "pm_c128_1v7_deg = $&pm_c128_1v7"
let ugf_c128_1v7_mhz = ugf_c128_1v7/1e6
echo "ugf_c128_1v7_mhz = $&ugf_c128_1v7_mhz"
set pm_list = ( $pm_list $&pm_c128_1v7 )
alter @iz_128[acmag]=0
alter @vin_128[acmag]=1
ac dec 40 10k 2g
let peaking_c128_1v7 = db(vecmax(mag(v(far)/v(inp_128))))
echo "far_peaking_c128_1v7_db = $&peaking_c128_1v7"
set peaking_list = ( $peaking_list $&peaking_c128_1v7 )
alter @vin_128[acmag]=0
alterparam level=1.95
reset
alter @vz_128[acmag]=1
alter @iz_128[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_128)/v(gate_128)
set voltage_run = $curplot
alter @vz_128[acmag]=0
alter @iz_128[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_128)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c128_1v95 when loop_mag=1 fall=1
meas ac phase_c128_1v95 find loop_phase at=ugf_c128_1v95
let pm_c128_1v95 = 180 + phase_c128_1v95
let gain_c128_1v95 = db(loop_mag[0])
echo "pm_c128_1v95_deg = $&pm_c128_1v95"
let ugf_c128_1v95_mhz = ugf_c128_1v95/1e6
echo "ugf_c128_1v95_mhz = $&ugf_c128_1v95_mhz"
set pm_list = ( $pm_list $&pm_c128_1v95 )
alter @iz_128[acmag]=0
alter @vin_128[acmag]=1
ac dec 40 10k 2g
let peaking_c128_1v95 = db(vecmax(mag(v(far)/v(inp_128))))
echo "far_peaking_c128_1v95_db = $&peaking_c128_1v95"
set peaking_list = ( $peaking_list $&peaking_c128_1v95 )
alter @vin_128[acmag]=0
alterparam level=2.2
reset
alter @vz_128[acmag]=1
alter @iz_128[acmag]=0
ac dec 40 10k 2g
let tv = -v(inn_128)/v(gate_128)
set voltage_run = $curplot
alter @vz_128[acmag]=0
alter @iz_128[acmag]=1
ac dec 40 10k 2g
let tv = {$voltage_run}.tv
let iy = i(vz_128)
let ti = iy/(1-iy)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_c128_2v2 when loop_mag=1 fall=1
meas ac phase_c128_2v2 find loop_phase at=ugf_c128_2v2
let pm_c128_2v2 = 180 + phase_c128_2v2
let gain_c128_2v2 = db(loop_mag[0])
echo "pm_c128_2v2_deg = $&pm_c128_2v2"
let ugf_c128_2v2_mhz = ugf_c128_2v2/1e6
echo "ugf_c128_2v2_mhz = $&ugf_c128_2v2_mhz"
set pm_list = ( $pm_list $&pm_c128_2v2 )
alter @iz_128[acmag]=0
alter @vin_128[acmag]=1
ac dec 40 10k 2g
let peaking_c128_2v2 = db(vecmax(mag(v(far)/v(inp_128))))
echo "far_peaking_c128_2v2_db = $&peaking_c128_2v2"
set peaking_list = ( $peaking_list $&peaking_c128_2v2 )
alter @vin_128[acmag]=0

compose pm_all values $pm_list
compose peaking_all values $peaking_list
let pm_min = vecmin(pm_all)
let peaking_max = vecmax(peaking_all)
echo "pm_deg = $&pm_min"
echo "far_peaking_db = $&peaking_max"
.endc
.end
