* column 1's read path on the full bus, its four capacitors charged from inputs of their own
* the bench drives the sequencer's lines (s_NAME), tok and the inputs in_ro, in_so, in_re, in_se

.param idle_first=15 idle_last=16
.include bus_fixture.inc

xphases s_busen_o s_busen_e s_inprst_o s_inprst_e s_rdrst_o s_rdrst_e s_rdsig_o s_rdsig_e s_bank s_clamp
+ s_samp_ro s_samp_so s_samp_re s_samp_se
+ p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb clamp_on clamp_off
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se dvdd avdd avss phasedrv

xlines tok_clk rst_n p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e
+ p_bank p_bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss dvss line_load n=127

* selected for the whole run
vtok tok_src 0 {vdd}
rtok tok_src tok 100
xdecode tok p_busen_o p_inprst_o p_rdrst_o p_rdsig_o p_bank p_bankb en enb bus_on bus_onb local_on local_onb ip ipb
+ rro rrob rso rsob rre rreb rse rseb avdd avss decode

xsample_ro in_ro hold_ro phi_ro phib_ro avdd avss bootsw
xsample_so in_so hold_so phi_so phib_so avdd avss bootsw
xsample_re in_re hold_re phi_re phib_re avdd avss bootsw
xsample_se in_se hold_se phi_se phib_se avdd avss bootsw
xhold_ro hold_ro avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_so hold_so avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_re hold_re avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_se hold_se avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2

xread_ro hold_ro inp rro rrob avdd avss tgate_read
xread_so hold_so inp rso rsob avdd avss tgate_read
xread_re hold_re inp rre rreb avdd avss tgate_read
xread_se hold_se inp rse rseb avdd avss tgate_read
xinp_reset inp refn ip ipb avdd avss tgate_read
cinp inp avss {8f*sw_fox_cap}

xbuffer inp b1 s1 en enb bus_on bus_onb bus_on bus_onb local_on local_onb nbias avdd avss column_buffer

* capacitors of the kT/C terms, each alone on a ramp of 1 V/us
vramp ramp 0 pwl(0 0 1u 1)
vhold_sense ramp hold_top 0
xhold_alone hold_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
vsampling_sense ramp sampling_top 0
xsampling_alone sampling_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
