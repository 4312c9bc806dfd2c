.subckt column in bus sense refn tok_in tok_out tok_clk rst_n busen inprst rdrst rdsig bank bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd dvss

* token
xtoken tok_clk tok_in rst_n dvss dvss dvdd dvdd tok_out sky130_fd_sc_hd__dfrtp_1
xshift tok_out tok tokb dvdd avdd avss ls18to33
xdecode tok busen inprst rdrst rdsig bank bankb en enb s5 s5b s3 s3b ip ipb rro rrob rso rsob rre rreb rse rseb
+ avdd avss decode

* sampling, odd and even bank
xsample_ro in hold_ro phi_ro phib_ro avdd avss bootsw
xsample_so in hold_so phi_so phib_so avdd avss bootsw
xsample_re in hold_re phi_re phib_re avdd avss bootsw
xsample_se in hold_se phi_se phib_se avdd avss bootsw
* 31.2 x 31.2: 2 pF, kT/C of 49 uV at 70 C
xhold_ro hold_ro avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_so hold_so avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_re hold_re avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_se hold_se avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2

* read and inp reset
xread_ro hold_ro inp rro rrob avdd avss tgate_read
xread_so hold_so inp rso rsob avdd avss tgate_read
xread_re hold_re inp rre rreb avdd avss tgate_read
xread_se hold_se inp rse rseb avdd avss tgate_read
xinp_reset inp refn ip ipb avdd avss tgate_read
* inp wire, four read junctions aside: about 40 um of metal 2
cinp inp avss {8f*sw_fox_cap}

* buffer, dual loop
xbuffer inp bus sense en enb s5 s5b s5 s5b s3 s3b nbias avdd avss column_buffer
.ends column
