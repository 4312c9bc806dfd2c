* four slices as they abut in the channel, odd and even alternating, one token chain
.subckt column_array in1 in2 in3 in4 bus sense refn tok_in tok_out tok_clk rst_n busen_o busen_e inprst_o inprst_e
+ rdrst_o rdrst_e rdsig_o rdsig_e bank bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se
+ nbias avdd avss dvdd
x1 in1 bus sense refn tok_in tok1 tok_clk rst_n busen_o busen_e inprst_o inprst_e rdrst_o rdrst_e rdsig_o rdsig_e
+ bank bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column_odd
x2 in2 bus sense refn tok1 tok2 tok_clk rst_n busen_o busen_e inprst_o inprst_e rdrst_o rdrst_e rdsig_o rdsig_e
+ bank bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column_even
x3 in3 bus sense refn tok2 tok3 tok_clk rst_n busen_o busen_e inprst_o inprst_e rdrst_o rdrst_e rdsig_o rdsig_e
+ bank bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column_odd
x4 in4 bus sense refn tok3 tok_out tok_clk rst_n busen_o busen_e inprst_o inprst_e rdrst_o rdrst_e rdsig_o rdsig_e
+ bank bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column_even
.ends column_array
