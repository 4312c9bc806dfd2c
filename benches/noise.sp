noise: the read path of column 1 in slot B by .noise, plus the sampled kT/C terms, as an estimate

* read path as the column holds it during the signal read: hold capacitor, read switch,
* buffer with Cf and S6 closed, S5, the bus with its loads and the sampler with its clamp open
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vavss avss 0 0
vdvdd dvdd 0 {vlogic}
vrefn refn_src 0 dc 1.968 ac 1
rrefn refn_src refn 50
vbias_supply bias_src 0 {vdd}
ibias bias_src ibias 10u
xbias ibias nbias avdd avss bias
vrefp refp_src 0 2.032
rrefp refp_src refp 50
* trim code 32
vtrim5 trim5 0 {vlogic}
xtrim refn refp 0 0 0 0 0 trim5 vclamp dvdd avdd avss dac6

* the hold node gets its level through 1 Tohm, whose noise lies far below the band
vhold hold_src 0 1.7
rhold hold_src hold 1e12
xhold hold avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xread hold inp avdd avss avdd avss tgate_read
cinp inp avss {8f*sw_fox_cap}
xbuffer inp inn out avdd avss nbias avdd avss ota5t
xrz out inn avss sky130_fd_pr__res_high_po w=0.35 l=25
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xs3 out inn avss avdd avdd avss tgate_local
xs5 out b1 avdd avss avdd avss tgate_bus
xs6 inn s1 avdd avss avdd avss tgate_sense

xbus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss bus
xsampler far cds_out vclamp avss avdd avdd avss cds
xadc avss cds_out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* the other 127 columns, idle
xload1 b1 s1 refn nbias avdd avss column_load n=3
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
xload32 b32 s32 refn nbias avdd avss column_load n=4

* a thermometer for the kT terms, in the bench alone
bthermometer kelvin 0 v=temper+273.15

* the noise analysis repeats the operating point: let it go straight to gmin stepping
.options itl1=500 noopiter

.control
op
let kelvin_now = v(kelvin)
noise v(far) vrefn dec 20 10k 10g
setplot noise2
let read_uv = 1e6*onoise_total
* two samples on 2 pF, the clamp's sample on about 0.55 pF referred through a gain of 0.9,
* and the read path in both reads
let boltzmann = 1.380649e-23
let hold_v2 = 2*boltzmann*op1.kelvin_now/2e-12
let clamp_v2 = boltzmann*op1.kelvin_now/0.55e-12/0.81
let noise_uv = sqrt(hold_v2 + clamp_v2 + 2*(read_uv*1e-6)^2)*1e6
echo "estimate: .noise of the read path plus kT/C terms, since ngspice has no periodic noise analysis"
print read_uv
print noise_uv
.endc
.end
