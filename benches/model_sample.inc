* one bank's reset and signal switches of five columns at dark levels from 1.2 to 2.2 V,
* their phases from the phase driver, which the sequencer's lines (s_NAME) drive

vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vdvdd dvdd_src 0 {vlogic}
rdvdd dvdd_src dvdd 0.5
vavss avss 0 0
vdvss dvss 0 0
vrefn refn_src 0 1.968
rrefn refn_src refn 50

xphases s_busen_o s_busen_e s_inprst_o s_inprst_e s_rdrst_o s_rdrst_e s_rdsig_o s_rdsig_e s_bank s_clamp
+ s_samp_ro s_samp_so s_samp_re s_samp_se
+ p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb clamp clampb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se dvdd avdd avss phasedrv
xlines tok_clk rst_n p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e
+ p_bank p_bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss dvss line_load n=123
* the clamp line's own load, one clamp and its dummy
xclamp avss clampb avss avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xclampd avss clamp avss avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

.subckt model_sampler in hold_r hold_s refn phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss
xsample_ro in hold_r phi_ro phib_ro avdd avss bootsw
xsample_so in hold_s phi_so phib_so avdd avss bootsw
xsample_re in hold_re phi_re phib_re avdd avss bootsw
xsample_se in hold_se phi_se phib_se avdd avss bootsw
xhold_ro hold_r avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_so hold_s avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_re hold_re avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_se hold_se avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
* read switches off, as between reads
xread_ro hold_r inp avss avdd avdd avss tgate_read
xread_so hold_s inp avss avdd avdd avss tgate_read
xread_re hold_re inp avss avdd avdd avss tgate_read
xread_se hold_se inp avss avdd avdd avss tgate_read
xinp_reset inp refn avss avdd avdd avss tgate_read
.ends model_sampler

* pga outputs through 1 kohm
vin1 src1 0 1.2
rin1 src1 in1 1k
xcolumn1 in1 hold_r1 hold_s1 refn phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss model_sampler
vin2 src2 0 1.45
rin2 src2 in2 1k
xcolumn2 in2 hold_r2 hold_s2 refn phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss model_sampler
vin3 src3 0 1.7
rin3 src3 in3 1k
xcolumn3 in3 hold_r3 hold_s3 refn phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss model_sampler
vin4 src4 0 1.95
rin4 src4 in4 1k
xcolumn4 in4 hold_r4 hold_s4 refn phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss model_sampler
vin5 src5 0 2.2
rin5 src5 in5 1k
xcolumn5 in5 hold_r5 hold_s5 refn phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss model_sampler
