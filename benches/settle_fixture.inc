* columns 1 (odd) and 2 (even) on the full bus, their phases made by the phase driver
* the deck sets dual: 1 is the product's dual loop, 0 the single loop (S6 open, S3 closed)

.param idle_first=14 idle_last=16
.include bus_fixture.inc
.include ../design/column.spice
.include ../design/bootsw.spice
.include ../design/decode.spice
.include ../design/phasedrv.spice
.include ../design/gates33.spice
.include ../design/line_load.spice

xphases s_busen_o s_busen_e s_inprst_o s_inprst_e s_rdrst_o s_rdrst_e s_rdsig_o s_rdsig_e s_bank s_clamp
+ s_samp_ro s_samp_so s_samp_re s_samp_se
+ p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb clamp_on clamp_off
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se dvdd avdd avss phasedrv

xlines tok_clk rst_n p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e
+ p_bank p_bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss dvss line_load n=126

* pga outputs, static: the hold levels are set by .ic and nothing is sampled
vin1 in1_src 0 1.7
rin1 in1_src in1 1k
vin2 in2_src 0 1.7
rin2 in2_src in2 1k

xcol1 in1 b1 sense1 refn tok_d tok1 tok_clk rst_n p_busen_o p_inprst_o p_rdrst_o p_rdsig_o p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column
xcol2 in2 b1 s1 refn tok1 tok2 tok_clk rst_n p_busen_e p_inprst_e p_rdrst_e p_rdsig_e p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column

* single loop
* decode never closes S3 together with S5, and S6 shares S5's gate lines, so column 1's S3 gate lines
* are driven over the decode's inverters and its sense port is cut from the sense line
rsense1 s1 sense1 {1m + (1 - dual)*1t}
vs3 s3_src 0 {vdd}
rs3 s3_src xcol1.s3 {100 + dual*1t}
vs3b s3b_src 0 0
rs3b s3b_src xcol1.s3b {100 + dual*1t}

* hold levels: column 1's even bank for its own steps and the second line, the odd bank for the
* first line, and column 2 at the level that it takes the bus to in each line
.ic v(xcol1.hold_re)=1.10 v(xcol1.hold_se)=2.21 v(xcol1.hold_ro)=2.21 v(xcol1.hold_so)=1.10
.ic v(xcol2.hold_ro)=2.21 v(xcol2.hold_so)=2.21 v(xcol2.hold_re)=1.10 v(xcol2.hold_se)=1.10
