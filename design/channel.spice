.subckt channel in1 in2 in127 in128 ibias refn refp cds_out ovalid rst_n trim0 trim1 trim2 trim3 trim4 trim5
+ seq_tok_d seq_tok_clk seq_busen_o seq_busen_e seq_inprst_o seq_inprst_e seq_rdrst_o seq_rdrst_e seq_rdsig_o seq_rdsig_e seq_bank seq_clamp seq_samp_ro seq_samp_so seq_samp_re seq_samp_se seq_ovalid
+ avdd avss dvdd dvss

* sequencer outputs, buffered in the logic domain
xbuf_tok_d seq_tok_d dvss dvss dvdd dvdd tok_d sky130_fd_sc_hd__buf_2
xbuf_busen_o seq_busen_o dvss dvss dvdd dvdd busen_o sky130_fd_sc_hd__buf_2
xbuf_busen_e seq_busen_e dvss dvss dvdd dvdd busen_e sky130_fd_sc_hd__buf_2
xbuf_inprst_o seq_inprst_o dvss dvss dvdd dvdd inprst_o sky130_fd_sc_hd__buf_2
xbuf_inprst_e seq_inprst_e dvss dvss dvdd dvdd inprst_e sky130_fd_sc_hd__buf_2
xbuf_rdrst_o seq_rdrst_o dvss dvss dvdd dvdd rdrst_o sky130_fd_sc_hd__buf_2
xbuf_rdrst_e seq_rdrst_e dvss dvss dvdd dvdd rdrst_e sky130_fd_sc_hd__buf_2
xbuf_rdsig_o seq_rdsig_o dvss dvss dvdd dvdd rdsig_o sky130_fd_sc_hd__buf_2
xbuf_rdsig_e seq_rdsig_e dvss dvss dvdd dvdd rdsig_e sky130_fd_sc_hd__buf_2
xbuf_bank seq_bank dvss dvss dvdd dvdd bank sky130_fd_sc_hd__buf_2
xbuf_clamp seq_clamp dvss dvss dvdd dvdd clamp sky130_fd_sc_hd__buf_2
xbuf_samp_ro seq_samp_ro dvss dvss dvdd dvdd samp_ro sky130_fd_sc_hd__buf_2
xbuf_samp_so seq_samp_so dvss dvss dvdd dvdd samp_so sky130_fd_sc_hd__buf_2
xbuf_samp_re seq_samp_re dvss dvss dvdd dvdd samp_re sky130_fd_sc_hd__buf_2
xbuf_samp_se seq_samp_se dvss dvss dvdd dvdd samp_se sky130_fd_sc_hd__buf_2
* the token clock reaches every column's flip-flop
xbuf_tok_clk seq_tok_clk dvss dvss dvdd dvdd tok_clk sky130_fd_sc_hd__clkbuf_16
xbuf_rst_n rst_n dvss dvss dvdd dvdd rst_n_col sky130_fd_sc_hd__buf_8
xbuf_ovalid seq_ovalid dvss dvss dvdd dvdd ovalid sky130_fd_sc_hd__buf_4

* phases
xphases busen_o busen_e inprst_o inprst_e rdrst_o rdrst_e rdsig_o rdsig_e bank clamp samp_ro samp_so samp_re samp_se
+ p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb p_clamp p_clampb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se
+ dvdd avdd avss phasedrv

* bias, references and output
xbias ibias nbias avdd avss bias
xtrim refn refp trim0 trim1 trim2 trim3 trim4 trim5 vclamp dvdd avdd avss dac6
xsampler far cds_out vclamp p_clamp p_clampb avdd avss cds

* bus, column 1 farthest from the sampler
xbus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss bus

* full columns: the two farthest and the two nearest, one token chain in read order
xcolumn1 in1 b1 s1 refn tok_d tok1 tok_clk rst_n_col p_busen_o p_busen_e p_inprst_o p_inprst_e
+ p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column_odd
xcolumn2 in2 b1 s1 refn tok1 tok2 tok_clk rst_n_col p_busen_o p_busen_e p_inprst_o p_inprst_e
+ p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column_even
xcolumn127 in127 b32 s32 refn tok2 tok127 tok_clk rst_n_col p_busen_o p_busen_e p_inprst_o p_inprst_e
+ p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column_odd
xcolumn128 in128 b32 s32 refn tok127 tok128 tok_clk rst_n_col p_busen_o p_busen_e p_inprst_o p_inprst_e
+ p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e p_bank p_bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column_even

* the other 124 columns, each 16 of them folded onto the middle tap of their four
xload1 b2 s2 refn nbias avdd avss column_load n=14
xload2 b6 s6 refn nbias avdd avss column_load n=16
xload3 b10 s10 refn nbias avdd avss column_load n=16
xload4 b14 s14 refn nbias avdd avss column_load n=16
xload5 b18 s18 refn nbias avdd avss column_load n=16
xload6 b22 s22 refn nbias avdd avss column_load n=16
xload7 b26 s26 refn nbias avdd avss column_load n=16
xload8 b30 s30 refn nbias avdd avss column_load n=14

* their phase and logic line loads, and the lines' wire
xlines tok_clk rst_n_col p_busen_o p_busen_e p_inprst_o p_inprst_e p_rdrst_o p_rdrst_e p_rdsig_o p_rdsig_e
+ p_bank p_bankb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss dvss line_load n=124
.ends channel
