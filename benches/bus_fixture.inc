* one column's surroundings on the full bus: supplies, bias, references with the trim dac
* at code 32, the bus and sense line, the other columns folded onto their taps, and the
* sampler with the adc driver's input device on cds_out
* the bench sets idle_first and idle_last (idle columns on taps 1 and 32) and clamp_closed

.include ../design/column_buffer.spice
.include ../design/column_load.spice

* supplies through their source resistance
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vdvdd dvdd_src 0 {vlogic}
rdvdd dvdd_src dvdd 0.5
vavss avss 0 0

* bias and references from the board
vbias_supply bias_src 0 {vdd}
ibias bias_src ibias 10u
xbias ibias nbias avdd avss bias
vrefn refn_src 0 1.968
rrefn refn_src refn 50
vrefp refp_src 0 2.032
rrefp refp_src refp 50

* trim code 32, static
vtrim_low trim_low_src 0 0
rtrim_low trim_low_src trim_low 100
vtrim_high trim_high_src 0 {vlogic}
rtrim_high trim_high_src trim_high 100
xtrim refn refp trim_low trim_low trim_low trim_low trim_low trim_high vclamp dvdd avdd avss dac6

* bus, tap 1 farthest from the sampler
xbus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss bus

* sampler, clamp held by static lines
vclamp_on clamp_on_src 0 {vdd*clamp_closed}
rclamp_on clamp_on_src clamp_on 100
vclamp_off clamp_off_src 0 {vdd*(1-clamp_closed)}
rclamp_off clamp_off_src clamp_off 100
xsampler far cds_out vclamp clamp_on clamp_off avdd avss cds
xadc avss cds_out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* idle columns
xload1 b1 s1 refn nbias avdd avss column_load n={idle_first}
xload2 b2 s2 refn nbias avdd avss column_load n=4
xload3 b3 s3 refn nbias avdd avss column_load n=4
xload4 b4 s4 refn nbias avdd avss column_load n=4
xload5 b5 s5 refn nbias avdd avss column_load n=4
xload6 b6 s6 refn nbias avdd avss column_load n=4
xload7 b7 s7 refn nbias avdd avss column_load n=4
xload8 b8 s8 refn nbias avdd avss column_load n=4
xload9 b9 s9 refn nbias avdd avss column_load n=4
xload10 b10 s10 refn nbias avdd avss column_load n=4
xload11 b11 s11 refn nbias avdd avss column_load n=4
xload12 b12 s12 refn nbias avdd avss column_load n=4
xload13 b13 s13 refn nbias avdd avss column_load n=4
xload14 b14 s14 refn nbias avdd avss column_load n=4
xload15 b15 s15 refn nbias avdd avss column_load n=4
xload16 b16 s16 refn nbias avdd avss column_load n=4
xload17 b17 s17 refn nbias avdd avss column_load n=4
xload18 b18 s18 refn nbias avdd avss column_load n=4
xload19 b19 s19 refn nbias avdd avss column_load n=4
xload20 b20 s20 refn nbias avdd avss column_load n=4
xload21 b21 s21 refn nbias avdd avss column_load n=4
xload22 b22 s22 refn nbias avdd avss column_load n=4
xload23 b23 s23 refn nbias avdd avss column_load n=4
xload24 b24 s24 refn nbias avdd avss column_load n=4
xload25 b25 s25 refn nbias avdd avss column_load n=4
xload26 b26 s26 refn nbias avdd avss column_load n=4
xload27 b27 s27 refn nbias avdd avss column_load n=4
xload28 b28 s28 refn nbias avdd avss column_load n=4
xload29 b29 s29 refn nbias avdd avss column_load n=4
xload30 b30 s30 refn nbias avdd avss column_load n=4
xload31 b31 s31 refn nbias avdd avss column_load n=4
xload32 b32 s32 refn nbias avdd avss column_load n={idle_last}
