* rc delay, both edges
* res_high_po and mim spread less over corners than a starved inverter (1.8x against 2.4x from ff_cold to ss_hot)
* the 2 um receiver limits crowbar current on the slow ramp
.subckt phasedrv_delay a y avdd avss rl=100 cw=5
xr a m avss sky130_fd_pr__res_high_po w=0.35 l={rl}
xc m avss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
x1 m n avdd avss gates33_inv wn=0.42 wp=1.2 lg=2 $ 1.2/2 pmos: threshold near avdd/2, equal edges
x2 n y avdd avss gates33_inv
.ends

* line driver
.subckt phasedrv_drv a y avdd avss wn=4 wp=10 mn=1 mp=2.5
x1 a m avdd avss gates33_inv wn={mn} wp={mp}
x2 m y avdd avss gates33_inv wn={wn} wp={wp}
.ends

* release of a line, high a gap delay after the line has fallen
.subckt phasedrv_release a ok avdd avss
x1 a d avdd avss phasedrv_delay rl=100 cw=3 $ 3.4 ns at tt
x2 a d ok avdd avss gates33_nor2
.ends

.subckt phasedrv busen_o_in busen_e_in inprst_o_in inprst_e_in rdrst_o_in rdrst_e_in rdsig_o_in rdsig_e_in bank_in clamp_in samp_ro_in samp_so_in samp_re_in samp_se_in busen_o busen_e inprst_o inprst_e rdrst_o rdrst_e rdsig_o rdsig_e bank bankb clamp clampb phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se dvdd avdd avss

* level shifters
x1 busen_o_in bo_ls bo_lsb dvdd avdd avss ls18to33
x2 busen_e_in be_ls be_lsb dvdd avdd avss ls18to33
x3 inprst_o_in io_ls io_lsb dvdd avdd avss ls18to33
x4 inprst_e_in ie_ls ie_lsb dvdd avdd avss ls18to33
x5 rdrst_o_in ro_ls ro_lsb dvdd avdd avss ls18to33
x6 rdrst_e_in re_ls re_lsb dvdd avdd avss ls18to33
x7 rdsig_o_in so_ls so_lsb dvdd avdd avss ls18to33
x8 rdsig_e_in se_ls se_lsb dvdd avdd avss ls18to33
x9 bank_in bk_ls bk_lsb dvdd avdd avss ls18to33
x10 clamp_in cl_ls cl_lsb dvdd avdd avss ls18to33
x11 samp_ro_in sro_ls sro_lsb dvdd avdd avss ls18to33
x12 samp_so_in sso_ls sso_lsb dvdd avdd avss ls18to33
x13 samp_re_in sre_ls sre_lsb dvdd avdd avss ls18to33
x14 samp_se_in sse_ls sse_lsb dvdd avdd avss ls18to33

* hold delays
* every edge that can move cds_out leaves at least 5 ns after the clock edge (5.8 ns at ff_cold)
x20 bo_ls bo avdd avss phasedrv_delay rl=240 cw=3
x21 be_ls be avdd avss phasedrv_delay rl=240 cw=3
x26 so_ls so avdd avss phasedrv_delay rl=240 cw=3
x27 se_ls se avdd avss phasedrv_delay rl=240 cw=3

* reset reads open a gap after the clamp
x24 ro_ls ro avdd avss phasedrv_delay rl=100 cw=3
x25 re_ls re avdd avss phasedrv_delay rl=100 cw=3

* bus enables, break before make
x30 busen_o okbo avdd avss phasedrv_release
x31 busen_e okbe avdd avss phasedrv_release
x32 bo okbe bon avdd avss gates33_nand2
x33 be okbo ben avdd avss gates33_nand2
x34 bon boa avdd avss gates33_inv
x35 ben bea avdd avss gates33_inv
x36 boa busen_o avdd avss phasedrv_drv $ 4/0.5 and 10/0.5: 6.4 mm of line and 64 receivers, about 1.1 pF
x37 bea busen_e avdd avss phasedrv_drv

* odd read phases
* the slot-b inp reset ends a pulse delay after it rose, and a latch holds the rdsig request until rdsig_o_in falls
x40 inprst_o io_d avdd avss phasedrv_delay rl=450 cw=3 $ inp reset pulse of 15 ns at tt, 11.5 ns at ff_cold
x41 so so_b avdd avss gates33_inv
x42 io_d so_p so_q avdd avss gates33_nor2
x43 so_q so_b so_p avdd avss gates33_nor2
x44 so_p so_n avdd avss gates33_inv
x45 inprst_o okio avdd avss phasedrv_release
x46 rdrst_o okro avdd avss phasedrv_release
x47 rdsig_o okso avdd avss phasedrv_release
x48 io_ls so_n okro okso ion avdd avss gates33_nand4
x49 ro okio okso ron avdd avss gates33_nand3
x50 so_p okio okro sonn avdd avss gates33_nand3
x51 ion ioa avdd avss gates33_inv
x52 ron roa avdd avss gates33_inv
x53 sonn soa avdd avss gates33_inv
x54 ioa inprst_o avdd avss phasedrv_drv
x55 roa rdrst_o avdd avss phasedrv_drv
x56 soa rdsig_o avdd avss phasedrv_drv

* even read phases
x60 inprst_e ie_d avdd avss phasedrv_delay rl=450 cw=3
x61 se se_b avdd avss gates33_inv
x62 ie_d se_p se_q avdd avss gates33_nor2
x63 se_q se_b se_p avdd avss gates33_nor2
x64 se_p se_n avdd avss gates33_inv
x65 inprst_e okie avdd avss phasedrv_release
x66 rdrst_e okre avdd avss phasedrv_release
x67 rdsig_e okse avdd avss phasedrv_release
x68 ie_ls se_n okre okse ien avdd avss gates33_nand4
x69 re okie okse ren avdd avss gates33_nand3
x70 se_p okie okre senn avdd avss gates33_nand3
x71 ien iea avdd avss gates33_inv
x72 ren rea avdd avss gates33_inv
x73 senn sea avdd avss gates33_inv
x74 iea inprst_e avdd avss phasedrv_drv
x75 rea rdrst_e avdd avss phasedrv_drv
x76 sea rdsig_e avdd avss phasedrv_drv

* bank select, break before make
* both lines low in the gap, so no column connects two banks at once
x80 bank okbk avdd avss phasedrv_release
x81 bankb okbkb avdd avss phasedrv_release
x82 bk_ls okbkb bkn avdd avss gates33_nand2
x83 bk_lsb okbk bkbn avdd avss gates33_nand2
x84 bkn bka avdd avss gates33_inv
x85 bkbn bkba avdd avss gates33_inv
x86 bka bank avdd avss phasedrv_drv $ 128 columns' receivers, 1.4 pF
x87 bkba bankb avdd avss phasedrv_drv

* clamp
* closing waits for the hold delay, opening does not, so the clamp opens ahead of the slot-b read edges
x90 cl_ls cl_d avdd avss phasedrv_delay rl=240 cw=3
x91 cl_ls cl_d cln avdd avss gates33_nand2
x92 cln cla avdd avss gates33_inv
x93 cla clamp avdd avss phasedrv_drv wn=1 wp=2.5 mn=0.42 mp=1 $ one clamp gate and its dummy on a short line
x94 cln clampb avdd avss phasedrv_drv wn=1 wp=2.5 mn=0.42 mp=1

* sampling phases
x100 sro_ls phi_ro avdd avss phasedrv_drv wn=10 wp=25 mn=2.5 mp=6 $ 10/0.5 and 25/0.5: 128 bootstrap inputs, 5 pF
x101 sro_lsb phib_ro avdd avss phasedrv_drv wn=10 wp=25 mn=2.5 mp=6
x102 sso_ls phi_so avdd avss phasedrv_drv wn=10 wp=25 mn=2.5 mp=6
x103 sso_lsb phib_so avdd avss phasedrv_drv wn=10 wp=25 mn=2.5 mp=6
x104 sre_ls phi_re avdd avss phasedrv_drv wn=10 wp=25 mn=2.5 mp=6
x105 sre_lsb phib_re avdd avss phasedrv_drv wn=10 wp=25 mn=2.5 mp=6
x106 sse_ls phi_se avdd avss phasedrv_drv wn=10 wp=25 mn=2.5 mp=6
x107 sse_lsb phib_se avdd avss phasedrv_drv wn=10 wp=25 mn=2.5 mp=6

.ends
