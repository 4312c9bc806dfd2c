* one column on the full bus, with the sampler, the trim dac and the idle columns' loads

.include ../design/column_buffer.spice
.include ../design/ota5t.spice
.include ../design/tgate_local.spice
.include ../design/tgate_bus.spice
.include ../design/tgate_sense.spice
.include ../design/tgate_read.spice
.include ../design/column_load.spice
.include ../design/bias.spice
.include ../design/bus.spice
.include ../design/cds.spice
.include ../design/dac6.spice
.include ../design/ls18to33.spice
.include levels.inc

* supplies through their source resistance
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vdvdd dvdd_src 0 {vlogic}
rdvdd dvdd_src dvdd 0.5
vavss avss 0 0
vdvss dvss 0 0

* bias and references from the board
vbias_supply bias_src 0 {vdd}
ibias bias_src ibias 10u
xbias ibias nbias avdd avss bias
xreferences refn refp references

* trim code 32, static
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 0
vtrim5 trim5_src 0 {vlogic}
rtrim0 trim0_src trim0 100
rtrim1 trim1_src trim1 100
rtrim2 trim2_src trim2 100
rtrim3 trim3_src trim3 100
rtrim4 trim4_src trim4 100
rtrim5 trim5_src trim5 100
xtrim refn refp trim0 trim1 trim2 trim3 trim4 trim5 vclamp dvdd avdd avss dac6

* bus, tap 1 farthest from the sampler
xbus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss bus

* sampler
xsampler far cds_out vclamp clamp_on clamp_off avdd avss cds
xadc avss cds_out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* idle columns, each 16 of them folded onto the middle tap of their four
* the end groups hold 16 less the bench's full columns there (idle_first, idle_last)
xload1 b2 s2 refn nbias avdd avss column_load n={idle_first}
xload2 b6 s6 refn nbias avdd avss column_load n=16
xload3 b10 s10 refn nbias avdd avss column_load n=16
xload4 b14 s14 refn nbias avdd avss column_load n=16
xload5 b18 s18 refn nbias avdd avss column_load n=16
xload6 b22 s22 refn nbias avdd avss column_load n=16
xload7 b26 s26 refn nbias avdd avss column_load n=16
xload8 b30 s30 refn nbias avdd avss column_load n={idle_last}
