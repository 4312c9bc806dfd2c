* the deck sets dual and names the two buffers' outputs (buffer_out1, buffer_out2)
* two lines with the sequencer's slot timing (scripts/phases.py), the idle span between them shortened:
* column 1 reads 1.2 V after 2.2 V in slot b and hands the bus over to column 2 at 900 ns, from 1.2 V
* to 2.2 V, on the odd bank; on the even bank, column 1 takes the bus from column 2's 2.2 V at 2400 ns,
* reads 2.2 V after 1.2 V, and hands it over at 2800 ns from 2.2 V to 1.2 V

.include settle_fixture.inc

* sequencer lines, 50 ohm and 1 ns edges
.param hi={vlogic}
vrst_n rst_n_src 0 pwl(0 0 5n 0 6n {hi})
rrst_n rst_n_src rst_n 50
vtok_d tok_d_src 0 pwl(0 0 1n {hi} 800n {hi} 801n 0 1900n 0 1901n {hi} 2700n {hi} 2701n 0)
rtok_d tok_d_src tok_d 50
vtok_clk tok_clk_src 0 pwl(0 0 200n 0 201n {hi} 400n {hi} 401n 0 600n 0 601n {hi} 800n {hi} 801n 0 1000n 0 1001n {hi}
+ 1200n {hi} 1201n 0 1400n 0 1401n {hi} 1600n {hi} 1601n 0 2100n 0 2101n {hi} 2300n {hi} 2301n 0 2500n 0 2501n {hi}
+ 2700n {hi} 2701n 0 2900n 0 2901n {hi} 3100n {hi} 3101n 0)
rtok_clk tok_clk_src tok_clk 50
vbusen_o busen_o_src 0 pwl(0 0 500n 0 501n {hi} 900n {hi} 901n 0 2400n 0 2401n {hi} 2800n {hi} 2801n 0)
rbusen_o busen_o_src s_busen_o 50
vbusen_e busen_e_src 0 pwl(0 0 900n 0 901n {hi} 1300n {hi} 1301n 0 2800n 0 2801n {hi} 3200n {hi} 3201n 0)
rbusen_e busen_e_src s_busen_e 50
vinprst_o inprst_o_src 0 pwl(0 0 100n 0 101n {hi} 300n {hi} 301n 0 700n 0 701n {hi} 900n {hi} 901n 0 2000n 0 2001n {hi}
+ 2200n {hi} 2201n 0 2600n 0 2601n {hi} 2800n {hi} 2801n 0)
rinprst_o inprst_o_src s_inprst_o 50
vinprst_e inprst_e_src 0 pwl(0 0 500n 0 501n {hi} 700n {hi} 701n 0 1100n 0 1101n {hi} 1300n {hi} 1301n 0 2400n 0 2401n {hi}
+ 2600n {hi} 2601n 0 3000n 0 3001n {hi} 3200n {hi} 3201n 0)
rinprst_e inprst_e_src s_inprst_e 50
vrdrst_o rdrst_o_src 0 pwl(0 0 300n 0 301n {hi} 700n {hi} 701n 0 2200n 0 2201n {hi} 2600n {hi} 2601n 0)
rrdrst_o rdrst_o_src s_rdrst_o 50
vrdrst_e rdrst_e_src 0 pwl(0 0 700n 0 701n {hi} 1100n {hi} 1101n 0 2600n 0 2601n {hi} 3000n {hi} 3001n 0)
rrdrst_e rdrst_e_src s_rdrst_e 50
vrdsig_o rdsig_o_src 0 pwl(0 0 700n 0 701n {hi} 900n {hi} 901n 0 2600n 0 2601n {hi} 2800n {hi} 2801n 0)
rrdsig_o rdsig_o_src s_rdsig_o 50
vrdsig_e rdsig_e_src 0 pwl(0 0 1100n 0 1101n {hi} 1300n {hi} 1301n 0 3000n 0 3001n {hi} 3200n {hi} 3201n 0)
rrdsig_e rdsig_e_src s_rdsig_e 50
vbank bank_src 0 pwl(0 0 50n 0 51n {hi} 1700n {hi} 1701n 0)
rbank bank_src s_bank 50
vclamp clamp_src 0 pwl(0 0 500n 0 501n {hi} 700n {hi} 701n 0 900n 0 901n {hi} 1100n {hi} 1101n 0 2400n 0 2401n {hi}
+ 2600n {hi} 2601n 0 2800n 0 2801n {hi} 3000n {hi} 3001n 0)
rclamp clamp_src s_clamp 50
vsamp samp_src 0 0
rsamp_ro samp_src s_samp_ro 50
rsamp_so samp_src s_samp_so 50
rsamp_re samp_src s_samp_re 50
rsamp_se samp_src s_samp_se 50

.control
save far $buffer_out1 $buffer_out2 avdd
* the largest step is 1 ns: every edge within 0.15 ns of 0.5 ns at tt, and at 2 ns the hand-over's
* 0.94 mV undershoot crosses 1 mV
tran 0.1n 3000n 0 1n

* each edge settled against the far end 5 ns before the next edge
meas tran supply find v(avdd) at=100n
meas tran before_slot_b_fall find v(far) at=695n
meas tran final_slot_b_fall find v(far) at=895n
meas tran final_handover_rise find v(far) at=1095n
meas tran before_line_fall find v(far) at=2395n
meas tran final_line_fall find v(far) at=2595n
meas tran final_slot_b_rise find v(far) at=2795n
meas tran final_handover_fall find v(far) at=2995n
let error_slot_b_fall = abs(v(far) - final_slot_b_fall)
let error_handover_rise = abs(v(far) - final_handover_rise)
let error_line_fall = abs(v(far) - final_line_fall)
let error_slot_b_rise = abs(v(far) - final_slot_b_rise)
let error_handover_fall = abs(v(far) - final_handover_fall)
meas tran settled_slot_b_fall when error_slot_b_fall=1m cross=last from=700n to=895n
meas tran settled_handover_rise when error_handover_rise=1m cross=last from=900n to=1095n
meas tran settled_line_fall when error_line_fall=1m cross=last from=2400n to=2595n
meas tran settled_slot_b_rise when error_slot_b_rise=1m cross=last from=2600n to=2795n
meas tran settled_handover_fall when error_handover_fall=1m cross=last from=2800n to=2995n

* near end while each column drives the bus
meas tran near_peak_1a max v($buffer_out1) from=501n to=900n
meas tran near_peak_1b max v($buffer_out1) from=2401n to=2800n
meas tran near_peak_2a max v($buffer_out2) from=901n to=1300n
meas tran near_peak_2b max v($buffer_out2) from=2801n to=3000n

let slot_b_fall_ns = (settled_slot_b_fall - 700n)*1e9
let handover_rise_ns = (settled_handover_rise - 900n)*1e9
let line_fall_ns = (settled_line_fall - 2400n)*1e9
let slot_b_rise_ns = (settled_slot_b_rise - 2600n)*1e9
let handover_fall_ns = (settled_handover_fall - 2800n)*1e9
let worst_ns = max(max(slot_b_fall_ns, handover_rise_ns), max(line_fall_ns, max(slot_b_rise_ns, handover_fall_ns)))
let slot_b_fall_step = final_slot_b_fall - before_slot_b_fall
let handover_rise_step = final_handover_rise - final_slot_b_fall
let line_fall_step = final_line_fall - before_line_fall
let slot_b_rise_step = final_slot_b_rise - final_line_fall
let handover_fall_step = final_handover_fall - final_slot_b_rise
let near_peak = max(max(near_peak_1a, near_peak_1b), max(near_peak_2a, near_peak_2b))
let margin = supply - 0.2 - near_peak

echo "settle_ns = $&worst_ns"
echo "slot_b_fall_ns = $&slot_b_fall_ns"
echo "slot_b_rise_ns = $&slot_b_rise_ns"
echo "handover_rise_ns = $&handover_rise_ns"
echo "handover_fall_ns = $&handover_fall_ns"
echo "line_fall_ns = $&line_fall_ns"
echo "slot_b_fall_step_v = $&slot_b_fall_step"
echo "slot_b_rise_step_v = $&slot_b_rise_step"
echo "handover_rise_step_v = $&handover_rise_step"
echo "handover_fall_step_v = $&handover_fall_step"
echo "line_fall_step_v = $&line_fall_step"
echo "near_peak_margin_v = $&margin"
.endc
