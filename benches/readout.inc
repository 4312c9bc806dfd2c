* one column (column 1, farthest from the sampler) read through the bus into the sampler,
* with the other 127 columns folded onto their taps; the bench drives the sequencer's lines s_* and in

.include ../design/column.spice

* supplies and references
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vdvdd dvdd_src 0 {vlogic}
rdvdd dvdd_src dvdd 0.5
vavss avss 0 0
vdvss dvss 0 0
vrefn refn_src 0 1.968
rrefn refn_src refn 50
vrefp refp_src 0 2.032
rrefp refp_src refp 50
vbias_supply bias_src 0 {vdd}
ibias bias_src ibias 10u
xbias ibias nbias avdd avss bias

* trim code from the parameters code0 to code5 (0 or 1)
vtrim0 trim0_src 0 {vlogic*code0}
vtrim1 trim1_src 0 {vlogic*code1}
vtrim2 trim2_src 0 {vlogic*code2}
vtrim3 trim3_src 0 {vlogic*code3}
vtrim4 trim4_src 0 {vlogic*code4}
vtrim5 trim5_src 0 {vlogic*code5}
rtrim0 trim0_src trim0 100
rtrim1 trim1_src trim1 100
rtrim2 trim2_src trim2 100
rtrim3 trim3_src trim3 100
rtrim4 trim4_src trim4 100
rtrim5 trim5_src trim5 100
xtrim refn refp trim0 trim1 trim2 trim3 trim4 trim5 vclamp dvdd avdd avss dac6

xphases s_busen_o s_busen_e s_inprst_o s_inprst_e s_rdrst_o s_rdrst_e s_rdsig_o s_rdsig_e s_bank s_clamp
+ s_samp_ro s_samp_so s_samp_re s_samp_se
+ p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb p_clamp p_clampb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se dvdd avdd avss phasedrv

xcolumn in b1 s1 refn tok_d tok_out tok_clk rst_n p_busen_o p_inprst_o p_rdrst_o p_rdsig_o p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd dvss column

xbus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss bus
xsampler far cds_out vclamp p_clamp p_clampb avdd avss cds
xadc avss cds_out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* the other 127 columns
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
xlines tok_clk rst_n p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e
+ p_bank p_bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss dvss line_load n=127
