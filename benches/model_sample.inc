* columns 1 to 5 on the full bus, each sampling one dark level (in1 to in5) on its odd bank
* the run ends before the sequencer's first token, so no column reads

.param idle_first=11 idle_last=16
.include bus_fixture.inc
.include ../design/column.spice

xphases s_busen_o s_busen_e s_inprst_o s_inprst_e s_rdrst_o s_rdrst_e s_rdsig_o s_rdsig_e s_bank s_clamp
+ s_samp_ro s_samp_so s_samp_re s_samp_se
+ p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb clamp_on clamp_off
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se dvdd avdd avss phasedrv

xlines tok_clk rst_n p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e
+ p_bank p_bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss dvss line_load n=123

* odd and even columns on their own lines, as in the channel
xcol1 in1 b1 s1 refn tok_d tok1 tok_clk rst_n p_busen_o p_inprst_o p_rdrst_o p_rdsig_o p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column
xcol2 in2 b1 s1 refn tok1 tok2 tok_clk rst_n p_busen_e p_inprst_e p_rdrst_e p_rdsig_e p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column
xcol3 in3 b1 s1 refn tok2 tok3 tok_clk rst_n p_busen_o p_inprst_o p_rdrst_o p_rdsig_o p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column
xcol4 in4 b1 s1 refn tok3 tok4 tok_clk rst_n p_busen_e p_inprst_e p_rdrst_e p_rdsig_e p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column
xcol5 in5 b2 s2 refn tok4 tok5 tok_clk rst_n p_busen_o p_inprst_o p_rdrst_o p_rdsig_o p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column
