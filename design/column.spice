.subckt column in bus sense refn tok_in tok_out tok_clk rst_n busen inprst rdrst rdsig bank bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd

* token
* the flip-flop's ground and body are avss: the logic and the analog devices share one substrate
xtoken tok_clk tok_in rst_n avss avss dvdd dvdd tok_out sky130_fd_sc_hd__dfrtp_1
xshift tok_out tok tokb dvdd avdd avss ls18to33
xdecode tok busen inprst rdrst rdsig bank bankb en enb s5 s5b s3 s3b ip ipb rro rrob rso rsob rre rreb rse rseb
+ avdd avss decode

* sampling, odd and even bank
xsample_ro in hold_ro phi_ro phib_ro avdd avss bootsw
xsample_so in hold_so phi_so phib_so avdd avss bootsw
xsample_re in hold_re phi_re phib_re avdd avss bootsw
xsample_se in hold_se phi_se phib_se avdd avss bootsw
* four 10.6 x 22.93 units each, one stack a quarter of the pitch wide: 2 pF, kT/C of 49 uV at 70 C
* units repeated, since copies made with m share one mismatch draw
xhold_ro_1 hold_ro avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_ro_2 hold_ro avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_ro_3 hold_ro avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_ro_4 hold_ro avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_so_1 hold_so avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_so_2 hold_so avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_so_3 hold_so avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_so_4 hold_so avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_re_1 hold_re avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_re_2 hold_re avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_re_3 hold_re avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_re_4 hold_re avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_se_1 hold_se avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_se_2 hold_se avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_se_3 hold_se avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93
xhold_se_4 hold_se avss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=22.93

* read and inp reset
xread_ro hold_ro inp rro rrob avdd avss tgate_read
xread_so hold_so inp rso rsob avdd avss tgate_read
xread_re hold_re inp rre rreb avdd avss tgate_read
xread_se hold_se inp rse rseb avdd avss tgate_read
xinp_reset inp refn ip ipb avdd avss tgate_read

* buffer, dual loop
xbuffer inp inn inn bus sense en enb s5 s5b s5 s5b s3 s3b nbias avdd avss column_buffer
.ends column

* the drawn variants: every column line crosses the slice, and the odd or even set is tapped
.subckt column_odd in bus sense refn tok_in tok_out tok_clk rst_n busen_o busen_e inprst_o inprst_e
+ rdrst_o rdrst_e rdsig_o rdsig_e bank bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se
+ nbias avdd avss dvdd
xslice in bus sense refn tok_in tok_out tok_clk rst_n busen_o inprst_o rdrst_o rdsig_o bank bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column
.ends column_odd

.subckt column_even in bus sense refn tok_in tok_out tok_clk rst_n busen_o busen_e inprst_o inprst_e
+ rdrst_o rdrst_e rdsig_o rdsig_e bank bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se
+ nbias avdd avss dvdd
xslice in bus sense refn tok_in tok_out tok_clk rst_n busen_e inprst_e rdrst_e rdsig_e bank bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column
.ends column_even
