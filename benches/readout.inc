* column 1 on the full bus into the sampler, with the phase driver and the other columns' line loads

.param idle_first=15 idle_last=16
.include bus_fixture.inc
.include ../design/column.spice

xphases s_busen_o s_busen_e s_inprst_o s_inprst_e s_rdrst_o s_rdrst_e s_rdsig_o s_rdsig_e s_bank s_clamp
+ s_samp_ro s_samp_so s_samp_re s_samp_se
+ p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb clamp_on clamp_off
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se dvdd avdd avss phasedrv

xcolumn in b1 s1 refn tok_d tok_out tok_clk rst_n p_busen_o p_inprst_o p_rdrst_o p_rdsig_o p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column

* the other columns' loads on the phase and logic lines
xlines tok_clk rst_n p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e
+ p_bank p_bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss dvss line_load n=127
