frame: the whole channel, two rows of four columns in ping-pong, sequencer in Icarus

.include ../design/channel.spice
.include ../design/column.spice
.include ../design/column_load.spice
.include levels.inc

* supplies through their source resistance
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vdvdd dvdd_src 0 {vlogic}
rdvdd dvdd_src dvdd 0.5
vavss avss 0 0
vdvss dvss 0 0

* references and bias from the board
xreferences refn refp references
vbias_supply bias_src 0 {vdd}
ibias bias_src ibias 10u

* trim code 32, static
vtrim_high trim_high 0 {vlogic}
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k
rtrim4 trim4 0 10k
rtrim5 trim5 trim_high 100

* clock, reset and line through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vlogic} 100n 1n 1n 99n 200n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 250n 0 251n {vlogic})
rrst rst_src rst_n 50
vline line_src 0 pwl(0 0 450n 0 451n {vlogic} 850n {vlogic} 851n 0
+ 4450n 0 4451n {vlogic} 4850n {vlogic} 4851n 0 8450n 0 8451n {vlogic} 8850n {vlogic} 8851n 0)
rline line_src line 50

* sequencer
.model logic_in adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vlogic} t_rise=0.5n t_fall=0.5n input_load=1e-15)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq4.vvp"]
abridge_in [clk rst_n line] [d_clk d_rst_n d_line] logic_in
aseq [d_clk d_rst_n d_line] [d_tok_d d_tok_clk d_busen_o d_busen_e d_inprst_o d_inprst_e d_rdrst_o d_rdrst_e
+ d_rdsig_o d_rdsig_e d_bank d_clamp d_samp_ro d_samp_so d_samp_re d_samp_se d_ovalid] sequencer
abridge_out [d_tok_d d_tok_clk d_busen_o d_busen_e d_inprst_o d_inprst_e d_rdrst_o d_rdrst_e
+ d_rdsig_o d_rdsig_e d_bank d_clamp d_samp_ro d_samp_so d_samp_re d_samp_se d_ovalid]
+ [q_tok_d q_tok_clk q_busen_o q_busen_e q_inprst_o q_inprst_e q_rdrst_o q_rdrst_e
+ q_rdsig_o q_rdsig_e q_bank q_clamp q_samp_ro q_samp_so q_samp_re q_samp_se q_ovalid] logic_out

* pixel levels: row 1 then row 2, for columns 1, 2, 127 and 128
* dark pixels at three reset levels, each after a full-scale or a bright neighbour
.param r11=2.2  s11=1.2
.param r12=2.1  s12=2.1
.param r13=2.2  s13=1.7
.param r14=2.1  s14=1.4
.param r21=2.2  s21=1.45
.param r22=2.2  s22=2.2
.param r23=2.05 s23=2.05
.param r24=2.2  s24=1.2

* PGA outputs through 1 kohm: reset settled over cycles 2 to 6 after the line edge,
* signal over cycles 6 to 10, each moving 20 ns after the hold edge with a 20 ns edge
.param t1=900n t2=4900n t3=8900n
vin1 pga1 0 pwl(0 {r11} {t1+820n} {r11} {t1+840n} {s11} {t1+1620n} {s11} {t1+1640n} {r21}
+ {t2+820n} {r21} {t2+840n} {s21} {t2+1620n} {s21} {t2+1640n} {r21})
vin2 pga2 0 pwl(0 {r12} {t1+820n} {r12} {t1+840n} {s12} {t1+1620n} {s12} {t1+1640n} {r22}
+ {t2+820n} {r22} {t2+840n} {s22} {t2+1620n} {s22} {t2+1640n} {r22})
vin127 pga127 0 pwl(0 {r13} {t1+820n} {r13} {t1+840n} {s13} {t1+1620n} {s13} {t1+1640n} {r23}
+ {t2+820n} {r23} {t2+840n} {s23} {t2+1620n} {s23} {t2+1640n} {r23})
vin128 pga128 0 pwl(0 {r14} {t1+820n} {r14} {t1+840n} {s14} {t1+1620n} {s14} {t1+1640n} {r24}
+ {t2+820n} {r24} {t2+840n} {s24} {t2+1620n} {s24} {t2+1640n} {r24})
rpga1 pga1 in1 1k
rpga2 pga2 in2 1k
rpga127 pga127 in127 1k
rpga128 pga128 in128 1k

xchannel in1 in2 in127 in128 ibias refn refp cds_out ovalid rst_n trim0 trim1 trim2 trim3 trim4 trim5
+ q_tok_d q_tok_clk q_busen_o q_busen_e q_inprst_o q_inprst_e q_rdrst_o q_rdrst_e
+ q_rdsig_o q_rdsig_e q_bank q_clamp q_samp_ro q_samp_so q_samp_re q_samp_se q_ovalid
+ avdd avss dvdd dvss channel

* next stages: the ADC driver's input device on cds_out, a logic input on ovalid
xadc avss cds_out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xovalid_load ovalid dvss dvss dvdd dvdd ovalid_next sky130_fd_sc_hd__buf_1

* token flip-flops in mixed states before rst_n
.ic v(xchannel.tok1)=1.8 v(xchannel.tok2)=0 v(xchannel.tok127)=1.8 v(xchannel.tok128)=1.8

* column 2's odd signal capacitor last held a 1.2 V pixel, so its dark pixel of the first line
* follows a bright one in the same bank, and any coupling between the hold nodes shows in black2
.ic v(xchannel.xcolumn2.xslice_hold_so)=1.2

* xspice models force trtol to 1 unless told otherwise. 15 moved no pixel by more than 0.02 mV
* at tt against 7, and saves a third of the run (design notes, run times)
.control
set xtrtol=15
.endc

.save v(cds_out) v(ovalid) i(vavdd) i(vdvdd) i(vbias_supply) v(q_samp_so) v(xchannel.xcolumn2.xslice_hold_so)
.tran 2n 12.6u 0 20n

* ovalid stays low in the first line, whose read bank holds nothing yet
.meas tran ovalid_first_line_v max v(ovalid) from=500n to=4800n
* every pixel at ovalid's falling edge
.meas tran y1 find v(cds_out) when v(ovalid)={vlogic/2} fall=1
.meas tran y2 find v(cds_out) when v(ovalid)={vlogic/2} fall=2
.meas tran y3 find v(cds_out) when v(ovalid)={vlogic/2} fall=3
.meas tran y4 find v(cds_out) when v(ovalid)={vlogic/2} fall=4
.meas tran y5 find v(cds_out) when v(ovalid)={vlogic/2} fall=5
.meas tran y6 find v(cds_out) when v(ovalid)={vlogic/2} fall=6
.meas tran y7 find v(cds_out) when v(ovalid)={vlogic/2} fall=7
.meas tran y8 find v(cds_out) when v(ovalid)={vlogic/2} fall=8
.meas tran x1 param='s11-r11'
.meas tran x2 param='s12-r12'
.meas tran x3 param='s13-r13'
.meas tran x4 param='s14-r14'
.meas tran x5 param='s21-r21'
.meas tran x6 param='s22-r22'
.meas tran x7 param='s23-r23'
.meas tran x8 param='s24-r24'

* column 2's signal capacitor as its first sample starts
.meas tran previous_signal_v find v(xchannel.xcolumn2.xslice_hold_so) when v(q_samp_so)={vlogic/2} rise=1

* dark pixels against the black level's target, (REFP + REFN)/2, at code 32
.meas tran black2_mv param='(y2 - 2.0)*1e3'
.meas tran black6_mv param='(y6 - 2.0)*1e3'
.meas tran black7_mv param='(y7 - 2.0)*1e3'
.meas tran black_frame_mv param='max(abs(black2_mv), max(abs(black6_mv), abs(black7_mv)))'

* power over the four read slots of the second line
.meas tran avdd_a avg i(vavdd) from=6900n to=8500n
.meas tran dvdd_a avg i(vdvdd) from=6900n to=8500n
.meas tran bias_a avg i(vbias_supply) from=6900n to=8500n
.meas tran power_mw param='-(avdd_a + bias_a)*vdd*1e3 - dvdd_a*vlogic*1e3'

.end
