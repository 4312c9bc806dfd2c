decode and phase driver with the phase lines, near and far column

.include ../design/ls18to33.spice
.include ../design/decode.spice
.include ../design/phasedrv.spice
.include ../design/gates33.spice

* phase line, 6.4 mm of metal 3 at 0.3 um in 8 segments, with 8 taps of column receivers
* wire capacitance as the bus's, 910 fF over the channel
.subckt pline near t1 t2 t3 t4 t5 t6 t7 far avdd avss wn=3.36 wp=8
r1 near t1 sky130_fd_pr__res_generic_m3 w=0.3 l=800
r2 t1 t2 sky130_fd_pr__res_generic_m3 w=0.3 l=800
r3 t2 t3 sky130_fd_pr__res_generic_m3 w=0.3 l=800
r4 t3 t4 sky130_fd_pr__res_generic_m3 w=0.3 l=800
r5 t4 t5 sky130_fd_pr__res_generic_m3 w=0.3 l=800
r6 t5 t6 sky130_fd_pr__res_generic_m3 w=0.3 l=800
r7 t6 t7 sky130_fd_pr__res_generic_m3 w=0.3 l=800
r8 t7 far sky130_fd_pr__res_generic_m3 w=0.3 l=800
c0 near avss {0.91p*sw_fox_cap/16}
c1 t1 avss {0.91p*sw_fox_cap/8}
c2 t2 avss {0.91p*sw_fox_cap/8}
c3 t3 avss {0.91p*sw_fox_cap/8}
c4 t4 avss {0.91p*sw_fox_cap/8}
c5 t5 avss {0.91p*sw_fox_cap/8}
c6 t6 avss {0.91p*sw_fox_cap/8}
c7 t7 avss {0.91p*sw_fox_cap/8}
c8 far avss {0.91p*sw_fox_cap/16}
x1 t1 avdd avss gates wn={wn} wp={wp}
x2 t2 avdd avss gates wn={wn} wp={wp}
x3 t3 avdd avss gates wn={wn} wp={wp}
x4 t4 avdd avss gates wn={wn} wp={wp}
x5 t5 avdd avss gates wn={wn} wp={wp}
x6 t6 avdd avss gates wn={wn} wp={wp}
x7 t7 avdd avss gates wn={wn} wp={wp}
x8 far avdd avss gates wn={wn} wp={wp}
.ends

* gate stand-in for a group of receivers or switch gates
.subckt gates g avdd avss wn=1 wp=2
xn avss g avss avss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp avdd g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

* transmission gate stand-in
.subckt tgload on onb avdd avss wn=2 wp=4
xn avss on avss avss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp avdd onb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

* bench buffer for the skewed line
.subckt skewbuf a y avdd avss
xn y a avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

* one column's gates: token level shifter, decode and the switch gates it drives
.subckt column_gates tokin busen inprst rdrst rdsig bank bankb s5 ip rro rso rre rse dvdd avdd avss
xls tokin tok tokb dvdd avdd avss ls18to33
xd tok busen inprst rdrst rdsig bank bankb en enb s5 s5b s3 s3b ip ipb rro rrob rso rsob rre rreb rse rseb avdd avss decode
xl1 en enb avdd avss tgload wn=1 wp=2
xl2 s5 s5b avdd avss tgload wn=21 wp=22
xl3 s3 s3b avdd avss tgload
xl4 ip ipb avdd avss tgload
xl5 rro rrob avdd avss tgload
xl6 rso rsob avdd avss tgload
xl7 rre rreb avdd avss tgload
xl8 rse rseb avdd avss tgload
.ends

* supplies, the phase driver's apart for its power
vdvdd dvdd 0 {vlogic}
vavdd avdd 0 {vdd}
vdp dvdd_p 0 {vlogic}
vap avdd_p 0 {vdd}

* sequencer stand-in: one 400 ns pixel slot of the previous even column, then the odd and the even column
.param tr=2n
vbo sbo 0 pwl(0 0 500n 0 {500n+tr} {vlogic} 900n {vlogic} {900n+tr} 0)
vbe sbe 0 pwl(0 {vlogic} 500n {vlogic} {500n+tr} 0 900n 0 {900n+tr} {vlogic} 1300n {vlogic} {1300n+tr} 0)
vio sio 0 pwl(0 {vlogic} 300n {vlogic} {300n+tr} 0 700n 0 {700n+tr} {vlogic} 1100n {vlogic} {1100n+tr} 0)
vie sie 0 pwl(0 0 300n 0 {300n+tr} {vlogic} 700n {vlogic} {700n+tr} 0 1100n 0 {1100n+tr} {vlogic})
vro sro 0 pwl(0 0 300n 0 {300n+tr} {vlogic} 700n {vlogic} {700n+tr} 0 1100n 0 {1100n+tr} {vlogic})
vre sre 0 pwl(0 {vlogic} 300n {vlogic} {300n+tr} 0 700n 0 {700n+tr} {vlogic} 1100n {vlogic} {1100n+tr} 0)
vso sso 0 pwl(0 0 700n 0 {700n+tr} {vlogic} 900n {vlogic} {900n+tr} 0)
vse sse 0 pwl(0 0 300n 0 {300n+tr} {vlogic} 500n {vlogic} {500n+tr} 0 1100n 0 {1100n+tr} {vlogic} 1300n {vlogic} {1300n+tr} 0)
vbk sbk 0 {vlogic}
vcl scl 0 pwl(0 {vlogic} 300n {vlogic} {300n+tr} 0 500n 0 {500n+tr} {vlogic} 700n {vlogic} {700n+tr} 0 900n 0 {900n+tr} {vlogic} 1100n {vlogic} {1100n+tr} 0 1300n 0 {1300n+tr} {vlogic})
vsa ssa 0 pwl(0 0 1400n 0 {1400n+tr} {vlogic})
vto sto 0 pwl(0 0 200n 0 {200n+tr} {vlogic} 1000n {vlogic} {1000n+tr} 0)
vte ste 0 pwl(0 0 600n 0 {600n+tr} {vlogic} 1400n {vlogic} {1400n+tr} 0)
rbo sbo busen_o_in 200
rbe sbe busen_e_in 200
rio sio inprst_o_in 200
rie sie inprst_e_in 200
rro sro rdrst_o_in 200
rre sre rdrst_e_in 200
rso sso rdsig_o_in 200
rse sse rdsig_e_in 200
rbk sbk bank_in 200
rcl scl clamp_in 200
rsa ssa samp_in 200
rto sto tok_o 200
rte ste tok_e 200

* phase driver
xpd busen_o_in busen_e_in inprst_o_in inprst_e_in rdrst_o_in rdrst_e_in rdsig_o_in rdsig_e_in bank_in clamp_in
+ samp_in samp_in samp_in samp_in
+ busen_o busen_e inprst_o inprst_e rdrst_o rdrst_e rdsig_o rdsig_e bank bankb clamp clampb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se dvdd_p avdd_p 0 phasedrv

* phase lines
xw1 busen_o w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 busen_o_far avdd 0 pline
xw2 busen_e w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 busen_e_far avdd 0 pline
xw3 inprst_o w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 inprst_o_far avdd 0 pline
xw4 inprst_e w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 inprst_e_far avdd 0 pline
xw5 rdrst_o w5_1 w5_2 w5_3 w5_4 w5_5 w5_6 w5_7 rdrst_o_far avdd 0 pline
xw6 rdrst_e w6_1 w6_2 w6_3 w6_4 w6_5 w6_6 w6_7 rdrst_e_far avdd 0 pline
xw7 rdsig_o w7_1 w7_2 w7_3 w7_4 w7_5 w7_6 w7_7 rdsig_o_far avdd 0 pline
xw8 rdsig_e w8_1 w8_2 w8_3 w8_4 w8_5 w8_6 w8_7 rdsig_e_far avdd 0 pline
xw9 bank w9_1 w9_2 w9_3 w9_4 w9_5 w9_6 w9_7 bank_far avdd 0 pline wn=6.72 wp=16
xw10 bankb w10_1 w10_2 w10_3 w10_4 w10_5 w10_6 w10_7 bankb_far avdd 0 pline wn=6.72 wp=16
* bootstrap phase inputs, about 31 fF a column (4 pF a line)
xw11 phi_ro w11_1 w11_2 w11_3 w11_4 w11_5 w11_6 w11_7 phi_ro_far avdd 0 pline wn=80 wp=160
xw12 phib_ro w12_1 w12_2 w12_3 w12_4 w12_5 w12_6 w12_7 phib_ro_far avdd 0 pline wn=80 wp=160
xw13 phi_so w13_1 w13_2 w13_3 w13_4 w13_5 w13_6 w13_7 phi_so_far avdd 0 pline wn=80 wp=160
xw14 phib_so w14_1 w14_2 w14_3 w14_4 w14_5 w14_6 w14_7 phib_so_far avdd 0 pline wn=80 wp=160
xw15 phi_re w15_1 w15_2 w15_3 w15_4 w15_5 w15_6 w15_7 phi_re_far avdd 0 pline wn=80 wp=160
xw16 phib_re w16_1 w16_2 w16_3 w16_4 w16_5 w16_6 w16_7 phib_re_far avdd 0 pline wn=80 wp=160
xw17 phi_se w17_1 w17_2 w17_3 w17_4 w17_5 w17_6 w17_7 phi_se_far avdd 0 pline wn=80 wp=160
xw18 phib_se w18_1 w18_2 w18_3 w18_4 w18_5 w18_6 w18_7 phib_se_far avdd 0 pline wn=80 wp=160

* clamp lines, 300 um to the cds and its clamp device and dummy
rc1 clamp clamp_cds sky130_fd_pr__res_generic_m3 w=0.3 l=300
rc2 clampb clampb_cds sky130_fd_pr__res_generic_m3 w=0.3 l=300
cc1 clamp_cds 0 {43f*sw_fox_cap}
cc2 clampb_cds 0 {43f*sw_fox_cap}
xcl1 clamp_cds avdd 0 gates wn=0.42 wp=5
xcl2 clampb_cds avdd 0 gates wn=0.42 wp=10

* columns: odd and even, far and near
xfo tok_o busen_o_far inprst_o_far rdrst_o_far rdsig_o_far bank_far bankb_far fo_s5 fo_ip fo_rro fo_rso fo_rre fo_rse dvdd avdd 0 column_gates
* the even columns take the bank lines swapped, so they read through rre and rse
xfe tok_e busen_e_far inprst_e_far rdrst_e_far rdsig_e_far bankb_far bank_far fe_s5 fe_ip fe_rro fe_rso fe_rre fe_rse dvdd avdd 0 column_gates
xno tok_o busen_o inprst_o rdrst_o rdsig_o bank bankb no_s5 no_ip no_rro no_rso no_rre no_rse dvdd avdd 0 column_gates

* far odd column whose inprst arrives about 14 ns late (50 kohm and 0.4 pF behind a buffer), for the local interlock
xsb1 inprst_o_far sb1 avdd 0 skewbuf
xsb2 sb1 sb2 avdd 0 skewbuf
rsk sb2 inprst_sk 50k
csk inprst_sk 0 0.4p
xsk tok_o busen_o_far inprst_sk rdrst_o_far rdsig_o_far bank_far bankb_far sk_s5 sk_ip sk_rro sk_rso sk_rre sk_rse dvdd avdd 0 column_gates
xne tok_e busen_e inprst_e rdrst_e rdsig_e bankb bank ne_s5 ne_ip ne_rro ne_rso ne_rre ne_rse dvdd avdd 0 column_gates

.tran 0.2n 1500n

* switch gates: inp reset against the read switches, pre-selection, slot b and end of slot
.meas tran fo_g1 trig v(fo_ip) val={vdd/2} fall=1 td=250n targ v(fo_rro) val={vdd/2} rise=1 td=250n
.meas tran fo_g2 trig v(fo_rro) val={vdd/2} fall=1 td=650n targ v(fo_ip) val={vdd/2} rise=1 td=650n
.meas tran fo_g3 trig v(fo_ip) val={vdd/2} fall=1 td=650n targ v(fo_rso) val={vdd/2} rise=1 td=650n
.meas tran fo_g4 trig v(fo_rso) val={vdd/2} fall=1 td=850n targ v(fo_ip) val={vdd/2} rise=1 td=850n
.meas tran fo_p trig v(fo_ip) val={vdd/2} rise=1 td=650n targ v(fo_ip) val={vdd/2} fall=1 td=650n
.meas tran no_g1 trig v(no_ip) val={vdd/2} fall=1 td=250n targ v(no_rro) val={vdd/2} rise=1 td=250n
.meas tran no_g2 trig v(no_rro) val={vdd/2} fall=1 td=650n targ v(no_ip) val={vdd/2} rise=1 td=650n
.meas tran no_g3 trig v(no_ip) val={vdd/2} fall=1 td=650n targ v(no_rso) val={vdd/2} rise=1 td=650n
.meas tran no_g4 trig v(no_rso) val={vdd/2} fall=1 td=850n targ v(no_ip) val={vdd/2} rise=1 td=850n
.meas tran no_p trig v(no_ip) val={vdd/2} rise=1 td=650n targ v(no_ip) val={vdd/2} fall=1 td=650n
.meas tran fe_g1 trig v(fe_ip) val={vdd/2} fall=1 td=650n targ v(fe_rre) val={vdd/2} rise=1 td=650n
.meas tran fe_g2 trig v(fe_rre) val={vdd/2} fall=1 td=1050n targ v(fe_ip) val={vdd/2} rise=1 td=1050n
.meas tran fe_g3 trig v(fe_ip) val={vdd/2} fall=1 td=1050n targ v(fe_rse) val={vdd/2} rise=1 td=1050n
.meas tran fe_g4 trig v(fe_rse) val={vdd/2} fall=1 td=1250n targ v(fe_ip) val={vdd/2} rise=1 td=1250n
.meas tran fe_p trig v(fe_ip) val={vdd/2} rise=1 td=1050n targ v(fe_ip) val={vdd/2} fall=1 td=1050n
.meas tran ne_g1 trig v(ne_ip) val={vdd/2} fall=1 td=650n targ v(ne_rre) val={vdd/2} rise=1 td=650n
.meas tran ne_g2 trig v(ne_rre) val={vdd/2} fall=1 td=1050n targ v(ne_ip) val={vdd/2} rise=1 td=1050n
.meas tran ne_g3 trig v(ne_ip) val={vdd/2} fall=1 td=1050n targ v(ne_rse) val={vdd/2} rise=1 td=1050n
.meas tran ne_g4 trig v(ne_rse) val={vdd/2} fall=1 td=1250n targ v(ne_ip) val={vdd/2} rise=1 td=1250n
.meas tran ne_p trig v(ne_ip) val={vdd/2} rise=1 td=1050n targ v(ne_ip) val={vdd/2} fall=1 td=1050n

* skewed column: reset read after inp reset, and inp reset after the signal read
.meas tran sk_g1 trig v(sk_ip) val={vdd/2} fall=1 td=250n targ v(sk_rro) val={vdd/2} rise=1 td=250n
.meas tran sk_g4 trig v(sk_rso) val={vdd/2} fall=1 td=850n targ v(sk_ip) val={vdd/2} rise=1 td=850n

* bus hand-over at the switch gates
.meas tran f_g5 trig v(fo_s5) val={vdd/2} fall=1 td=850n targ v(fe_s5) val={vdd/2} rise=1 td=850n
.meas tran n_g5 trig v(no_s5) val={vdd/2} fall=1 td=850n targ v(ne_s5) val={vdd/2} rise=1 td=850n

* far ends of the lines
.meas tran l_b1 trig v(busen_e_far) val={vdd/2} fall=1 td=450n targ v(busen_o_far) val={vdd/2} rise=1 td=450n
.meas tran l_b2 trig v(busen_o_far) val={vdd/2} fall=1 td=850n targ v(busen_e_far) val={vdd/2} rise=1 td=850n
.meas tran l_o1 trig v(inprst_o_far) val={vdd/2} fall=1 td=250n targ v(rdrst_o_far) val={vdd/2} rise=1 td=250n
.meas tran l_o2 trig v(rdrst_o_far) val={vdd/2} fall=1 td=650n targ v(inprst_o_far) val={vdd/2} rise=1 td=650n
.meas tran l_o3 trig v(inprst_o_far) val={vdd/2} fall=1 td=650n targ v(rdsig_o_far) val={vdd/2} rise=1 td=650n
.meas tran l_o4 trig v(rdsig_o_far) val={vdd/2} fall=1 td=850n targ v(inprst_o_far) val={vdd/2} rise=1 td=850n
.meas tran l_e1 trig v(inprst_e_far) val={vdd/2} fall=1 td=650n targ v(rdrst_e_far) val={vdd/2} rise=1 td=650n
.meas tran l_e2 trig v(rdrst_e_far) val={vdd/2} fall=1 td=1050n targ v(inprst_e_far) val={vdd/2} rise=1 td=1050n
.meas tran l_e3 trig v(inprst_e_far) val={vdd/2} fall=1 td=1050n targ v(rdsig_e_far) val={vdd/2} rise=1 td=1050n
.meas tran l_e4 trig v(rdsig_e_far) val={vdd/2} fall=1 td=1250n targ v(inprst_e_far) val={vdd/2} rise=1 td=1250n

* hold: input pin to the line's near end
.meas tran h1 trig v(busen_o_in) val={vlogic/2} rise=1 td=450n targ v(busen_o) val={vdd/2} rise=1 td=450n
.meas tran h2 trig v(busen_o_in) val={vlogic/2} fall=1 td=850n targ v(busen_o) val={vdd/2} fall=1 td=850n
.meas tran h3 trig v(busen_e_in) val={vlogic/2} fall=1 td=450n targ v(busen_e) val={vdd/2} fall=1 td=450n
.meas tran h4 trig v(busen_e_in) val={vlogic/2} rise=1 td=850n targ v(busen_e) val={vdd/2} rise=1 td=850n
.meas tran h5 trig v(clamp_in) val={vlogic/2} rise=1 td=450n targ v(clamp) val={vdd/2} rise=1 td=450n
.meas tran h6 trig v(clamp_in) val={vlogic/2} rise=1 td=450n targ v(clampb) val={vdd/2} fall=1 td=450n
.meas tran h7 trig v(clamp_in) val={vlogic/2} rise=1 td=850n targ v(clampb_cds) val={vdd/2} fall=1 td=850n

* clamp opening ahead of the reset read opening at slot b
.meas tran c_lead trig v(clampb_cds) val={vdd/2} rise=1 td=650n targ v(no_rro) val={vdd/2} fall=1 td=650n

* slot-b signal read and bus enable at the far column, from the clock edge's input
.meas tran t_rd trig v(rdsig_o_in) val={vlogic/2} rise=1 td=650n targ v(fo_rso) val={vdd/2} rise=1 td=650n
.meas tran t_bus trig v(busen_o_in) val={vlogic/2} rise=1 td=450n targ v(fo_s5) val={vdd/2} rise=1 td=450n

* sampling phase at the far end
.meas tran phi_rise trig v(phi_ro_far) val={0.1*vdd} rise=1 td=1350n targ v(phi_ro_far) val={0.9*vdd} rise=1 td=1350n

* phase driver power over one odd and one even column's slot
.meas tran iap avg i(vap) from=480n to=1280n
.meas tran idp avg i(vdp) from=480n to=1280n
.meas tran iqp avg i(vap) from=1200n to=1295n

.meas tran decode_gap_ns param='1e9*min(min(min(min(fo_g1,fo_g2),min(fo_g3,fo_g4)),min(min(no_g1,no_g2),min(no_g3,no_g4))),min(min(min(min(fe_g1,fe_g2),min(fe_g3,fe_g4)),min(min(ne_g1,ne_g2),min(ne_g3,ne_g4))),min(f_g5,n_g5)))'
.meas tran inprst_pulse_ns param='1e9*min(min(fo_p,no_p),min(fe_p,ne_p))'
.meas tran line_gap_ns param='1e9*min(min(l_b1,l_b2),min(min(min(l_o1,l_o2),min(l_o3,l_o4)),min(min(l_e1,l_e2),min(l_e3,l_e4))))'
.meas tran hold_ns param='1e9*min(min(min(h1,h2),min(h3,h4)),min(h5,min(h6,h7)))'
.meas tran skew_gap_ns param='1e9*min(sk_g1,sk_g4)'
.meas tran clamp_lead_ns param='1e9*c_lead'
.meas tran phi_rise_ns param='1e9*phi_rise'
.meas tran read_start_ns param='1e9*t_rd'
.meas tran bus_start_ns param='1e9*t_bus'
.meas tran phase_power_uw param='-1e6*(iap*vdd+idp*vlogic)'
.meas tran phase_idle_na param='-1e9*iqp'


.end
