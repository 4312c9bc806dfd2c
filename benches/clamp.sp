clamp injection of the cds sampler fed by the trim dac

* supplies
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {vlogic}
rdvdd dvdd_src dvdd 1
vavss avss 0 0

* references, one pair for each dac
xreferences refn refp references
xreferences_lsb refn_lsb refp_lsb references
xreferences_out refn_out refp_out references

* trim codes 32 and 33
vlow low_src 0 0
vhigh high_src 0 {vlogic}
rlow low_src low 1k
rhigh high_src high 1k

* clamp phases, closed in slot a
vclampb clampb_src 0 pulse(0 {vdd} 200n 2n 2n 198n 400n)
vclamp clamp_src 0 pulse({vdd} 0 200n 2n 2n 198n 400n)
rclampb clampb_src clampb 200
rclamp clamp_src clamp 200

* far end, held by the farthest column through the bus
vcol col_src 0 2.0
rcol col_src b1 1k
xbus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss bus

* sampler at code 32
xdac refn refp low low low low low high vclamp dvdd avdd avss dac6
xcds far out vclamp clamp clampb avdd avss cds

* adc driver input device on cds_out
xadc avdd out adc_source avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xradc adc_source avss avss sky130_fd_pr__res_high_po w=0.35 l=50

* code 33 for the step
xdac_lsb refn_lsb refp_lsb high low low low low high vclamp_lsb dvdd avdd avss dac6

* dac and closed clamp drawn on by 1 uA
xdac_out refn_out refp_out low low low low low high vclamp_out dvdd avdd avss dac6
xcds_out col_src out_test vclamp_out avdd avss avdd avss cds
itest out_test avss 1u

.include ../design/bus.spice
.include ../design/cds.spice
.include ../design/dac6.spice
.include ../design/ls18to33.spice
.include levels.inc

.control
save v(out) v(vclamp) v(far) v(vclamp_lsb) v(vclamp_out) v(out_test)
op
let dac_lsb_mv = 1000 * (v(vclamp_lsb) - v(vclamp))
let dac_mid_v = v(vclamp)
let dac_rout_kohm = (v(vclamp) - v(out_test)) / 1e-6 / 1000
print dac_lsb_mv
print dac_mid_v
print dac_rout_kohm

* step at the second opening
tran 0.1n 800n
linearize v(out)
let clamp_step_mv = 1000 * (v(out)[7000] - v(out)[5950])
print clamp_step_mv

* the same step at both ends of the supply range, this process and temperature
set step_here = $&clamp_step_mv
alterparam vdd = 3.0
reset
tran 0.1n 800n
linearize v(out)
let step = 1000 * (v(out)[7000] - v(out)[5950])
set step_low = $&step
alterparam vdd = 3.6
reset
tran 0.1n 800n
linearize v(out)
let step = 1000 * (v(out)[7000] - v(out)[5950])
set step_high = $&step
let steps = vector(3)
let steps[0] = $step_here
let steps[1] = $step_low
let steps[2] = $step_high
let clamp_supply_spread_mv = vecmax(steps) - vecmin(steps)
print clamp_supply_spread_mv
.endc

.end
