* column 1's own steps: a (1.2 V at the far end) on the reset read until 400 ns, b (2.2 V) on the
* signal read from 400 ns after the phase driver's inp reset, then inp reset until 815 ns and a again

.include settle_fixture.inc

* sequencer lines, 50 ohm and 1 ns edges, bank and clamp static
.param hi={vlogic}
vrst_n rst_n_src 0 pwl(0 0 5n 0 6n {hi})
rrst_n rst_n_src rst_n 50
vtok_d tok_d_src 0 pwl(0 {hi} 30n {hi} 31n 0)
rtok_d tok_d_src tok_d 50
vtok_clk tok_clk_src 0 pwl(0 0 10n 0 11n {hi} 30n {hi} 31n 0)
rtok_clk tok_clk_src tok_clk 50
vbusen_o busen_o_src 0 {hi}
rbusen_o busen_o_src s_busen_o 50
vbusen_e busen_e_src 0 0
rbusen_e busen_e_src s_busen_e 50
vinprst_o inprst_o_src 0 pwl(0 0 400n 0 401n {hi} 815n {hi} 816n 0)
rinprst_o inprst_o_src s_inprst_o 50
vinprst_e inprst_e_src 0 0
rinprst_e inprst_e_src s_inprst_e 50
vrdrst_o rdrst_o_src 0 pwl(0 {hi} 400n {hi} 401n 0 800n 0 801n {hi})
rrdrst_o rdrst_o_src s_rdrst_o 50
vrdrst_e rdrst_e_src 0 0
rrdrst_e rdrst_e_src s_rdrst_e 50
vrdsig_o rdsig_o_src 0 pwl(0 0 400n 0 401n {hi} 800n {hi} 801n 0)
rrdsig_o rdsig_o_src s_rdsig_o 50
vrdsig_e rdsig_e_src 0 0
rrdsig_e rdsig_e_src s_rdsig_e 50
vbank bank_src 0 0
rbank bank_src s_bank 50
vclamp clamp_src 0 {hi}
rclamp clamp_src s_clamp 50
vsamp samp_src 0 0
rsamp_ro samp_src s_samp_ro 50
rsamp_so samp_src s_samp_so 50
rsamp_re samp_src s_samp_re 50
rsamp_se samp_src s_samp_se 50

.control
save far xcol1.xbuffer_out avdd
* the largest step is 0.5 ns, not the print step: at tt each edge moved by 0.23 ns or less
tran 0.1n 1200n 0 0.5n

meas tran supply find v(avdd) at=100n
meas tran final_rise find v(far) at=795n
meas tran final_fall find v(far) at=1195n
let error_rise = abs(v(far) - final_rise)
let error_fall = abs(v(far) - final_fall)
meas tran settled_rise when error_rise=1m cross=last from=400n to=795n
meas tran settled_fall when error_fall=1m cross=last from=800n to=1195n
meas tran far_rise_200 find v(far) at=600n
meas tran far_fall_200 find v(far) at=1000n
meas tran near_peak max v(xcol1.xbuffer_out) from=400n to=1200n

let rise_ns = (settled_rise - 400n)*1e9
let fall_ns = (settled_fall - 800n)*1e9
let worst_ns = max(rise_ns, fall_ns)
let err_rise_mv = abs(far_rise_200 - final_rise)*1e3
let err_fall_mv = abs(far_fall_200 - final_fall)*1e3
let err_mv = max(err_rise_mv, err_fall_mv)
let margin = supply - 0.2 - near_peak
let step = final_rise - final_fall
.endc
