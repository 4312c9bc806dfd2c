* the sequencer's lines and the PGA for one readout of column 1
* sequencer lines, 1.8 V through 50 ohm with 1 ns edges
* reset sampled over 50-250 ns, signal over 300-500 ns, pre-selection 500-900 ns,
* read 900-1300 ns with the reset read in slot A and the signal read in slot B
.param hi={vlogic}
vrst_n rst_src 0 pwl(0 0 20n 0 21n {hi})
vtok_d tok_d_src 0 pwl(0 0 400n 0 401n {hi} 1200n {hi} 1201n 0)
vtok_clk tok_clk_src 0 pwl(0 0 600n 0 601n {hi} 800n {hi} 801n 0 1000n 0 1001n {hi} 1200n {hi} 1201n 0)
vsamp_ro samp_ro_src 0 pwl(0 0 50n 0 51n {hi} 250n {hi} 251n 0)
vsamp_so samp_so_src 0 pwl(0 0 300n 0 301n {hi} 500n {hi} 501n 0)
vinprst_o inprst_o_src 0 pwl(0 0 500n 0 501n {hi} 700n {hi} 701n 0 1100n 0 1101n {hi})
vrdrst_o rdrst_o_src 0 pwl(0 0 700n 0 701n {hi} 1100n {hi} 1101n 0)
vrdsig_o rdsig_o_src 0 pwl(0 0 1100n 0 1101n {hi})
vbusen_o busen_o_src 0 pwl(0 0 900n 0 901n {hi})
vclamp_in clamp_src 0 pwl(0 0 900n 0 901n {hi} 1100n {hi} 1101n 0)
vbank bank_src 0 {hi}
rrst_n rst_src rst_n 50
rtok_d tok_d_src tok_d 50
rtok_clk tok_clk_src tok_clk 50
rsamp_ro samp_ro_src s_samp_ro 50
rsamp_so samp_so_src s_samp_so 50
rinprst_o inprst_o_src s_inprst_o 50
rrdrst_o rdrst_o_src s_rdrst_o 50
rrdsig_o rdsig_o_src s_rdsig_o 50
rbusen_o busen_o_src s_busen_o 50
rclamp_in clamp_src s_clamp 50
rbank bank_src s_bank 50
* the even column lines and the even bank stay idle
rsamp_re s_samp_re 0 50
rsamp_se s_samp_se 0 50
rinprst_e s_inprst_e 0 50
rrdrst_e s_rdrst_e 0 50
rrdsig_e s_rdsig_e 0 50
rbusen_e s_busen_e 0 50

* PGA output through 1 kohm: reset level, then the signal level 20 ns after the reset hold edge
vpga pga 0 pwl(0 {vrst} 270n {vrst} 290n {vsig})
rpga pga in 1k

