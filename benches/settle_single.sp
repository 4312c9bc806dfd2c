settle of the farthest column, single loop (s6 open, s3 closed)
.include ../design/ota5t.spice
.include ../design/tgate_bus.spice
.include ../design/tgate_sense.spice
.include ../design/tgate_local.spice
.include ../design/tgate_read.spice
.include ../design/bus.spice
.include ../design/cds.spice

* cf with a series high-po resistor: the zero damps the far-end ringing
.param cf_side=12 rz_length=40

* supplies and references
vavss avss 0 0
vavdd supply 0 {vdd}
ravdd supply avdd 0.5
iref avdd ibias 10u
xbias ibias nbias avdd avss bias
vrefn refn_source 0 1.968
rrefn refn_source refn 200
vclamp vclamp_source 0 2.0
rclamp vclamp_source vclamp 8k
vpark park_source 0 1.7
rpark park_source park 1k

* static controls, 100 ohm drivers
ven en_source 0 {vdd}
ren en_source en 100
venb enb_source 0 0
renb enb_source enb 100
vbusen busen_source 0 {vdd}
rbusen busen_source busen 100
vbusenb busenb_source 0 0
rbusenb busenb_source busenb 100
vclampon clamp_source 0 {vdd}
rclampon clamp_source clamp 100
vclampb clampb_source 0 0
rclampb clampb_source clampb 100

* reads: a (1.2 V) until 400 ns, b (2.2 V) until 800 ns, then a again
vrda rda_source 0 pwl(0 0 20n 0 22n {vdd} 400n {vdd} 402n 0 818n 0 820n {vdd})
rrda rda_source rda 100
vrdab rdab_source 0 pwl(0 {vdd} 20n {vdd} 22n 0 400n 0 402n {vdd} 818n {vdd} 820n 0)
rrdab rdab_source rdab 100
vrdb rdb_source 0 pwl(0 0 418n 0 420n {vdd} 800n {vdd} 802n 0)
rrdb rdb_source rdb 100
vrdbb rdbb_source 0 pwl(0 {vdd} 418n {vdd} 420n 0 800n 0 802n {vdd})
rrdbb rdbb_source rdbb 100
vrst rst_source 0 pwl(0 {vdd} 16n {vdd} 18n 0 404n 0 406n {vdd} 416n {vdd} 418n 0 804n 0 806n {vdd} 816n {vdd} 818n 0)
rrst rst_source rst 100
vrstb rstb_source 0 pwl(0 0 16n 0 18n {vdd} 404n {vdd} 406n 0 416n 0 418n {vdd} 804n {vdd} 806n 0 816n 0 818n {vdd})
rrstb rstb_source rstb 100

* column 1
xhold_a hold_a avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_b hold_b avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xread_a hold_a inp rda rdab avdd avss tgate_read
xread_b hold_b inp rdb rdbb avdd avss tgate_read
xreset inp refn rst rstb avdd avss tgate_read
cinp inp avss {100f*sw_fox_cap}
xbuffer inp inn out en enb nbias avdd avss ota5t
xcf out cfz sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}
xrz cfz inn avss sky130_fd_pr__res_high_po w=0.35 l={rz_length}
xs3 out inn avdd avss avdd avss tgate_local
xs5 out b1 busen busenb avdd avss tgate_bus
xs6 inn s1 avss avdd avdd avss tgate_sense
.ic v(hold_a)=1.03 v(hold_b)=2.25

* bus and sampler
xbus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss bus
xcds far cds_out vclamp clamp clampb avdd avss cds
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
xidle_s5_125 park b32 avss avdd avdd avss tgate_bus
xidle_s6_125 park s32 avss avdd avdd avss tgate_sense
xidle_s5_126 park b32 avss avdd avdd avss tgate_bus
xidle_s6_126 park s32 avss avdd avdd avss tgate_sense
xidle_s5_127 park b32 avss avdd avdd avss tgate_bus
xidle_s6_127 park s32 avss avdd avdd avss tgate_sense
xidle_s5_128 park b32 avss avdd avdd avss tgate_bus
xidle_s6_128 park s32 avss avdd avdd avss tgate_sense

.control
save far out avdd
tran 0.1n 1200n

meas tran supply find v(avdd) at=100n
meas tran final_rise find v(far) at=795n
meas tran final_fall find v(far) at=1195n
let error_rise = abs(v(far) - final_rise)
let error_fall = abs(v(far) - final_fall)
meas tran settled_rise when error_rise=1m cross=last from=400n to=795n
meas tran settled_fall when error_fall=1m cross=last from=800n to=1195n
meas tran far_rise_200 find v(far) at=600n
meas tran far_fall_200 find v(far) at=1000n
meas tran near_peak max v(out) from=400n to=1200n

let rise_ns = (settled_rise - 400n)*1e9
let fall_ns = (settled_fall - 800n)*1e9
let worst_ns = max(rise_ns, fall_ns)
let err_rise_mv = abs(far_rise_200 - final_rise)*1e3
let err_fall_mv = abs(far_fall_200 - final_fall)*1e3
let err_mv = max(err_rise_mv, err_fall_mv)
let margin = supply - 0.2 - near_peak
let step = final_rise - final_fall
echo "settle_single_ns = $&worst_ns"
echo "settle_single_rise_ns = $&rise_ns"
echo "settle_single_fall_ns = $&fall_ns"
echo "single_far_err_200ns_mv = $&err_mv"
echo "single_near_peak_margin_v = $&margin"
echo "single_step_v = $&step"
.endc
.end
