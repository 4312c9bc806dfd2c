low_reset: column 1 through the bus and the sampler, a dark pixel a line at reset levels from 1.2 to 2.2 V

* the pixels are the Makefile's LOW_RESET_PIXELS: 2.2, 1.2, 1.7, 2.2, 1.7, 1.2 and 2.2 V. The first is
* read after the sequencer's reset, with no read before it, and is printed but left out of the figures
.include build/low_reset_phases.inc
.include readout.inc

.csparam level1={reset1}
.csparam level2={reset2}
.csparam level3={reset3}
.csparam level4={reset4}
.csparam level5={reset5}
.csparam level6={reset6}
.csparam level7={reset7}

.control
save cds_out ovalid far in vclamp clamp_on clamp_off p_inprst_o p_rdrst_o p_rdsig_o p_busen_o xcolumn.inp xcolumn.hold_ro xcolumn.hold_so xcolumn.hold_re xcolumn.hold_se xcolumn.xbuffer_out
tran 10n $read_stop 0 20n

* every pixel at ovalid's falling edge, where the next stage samples cds_out
meas tran logic_v max v(ovalid)
let half = logic_v / 2
meas tran y1 find v(cds_out) when v(ovalid)=$&half fall=1
meas tran y2 find v(cds_out) when v(ovalid)=$&half fall=2
meas tran y3 find v(cds_out) when v(ovalid)=$&half fall=3
meas tran y4 find v(cds_out) when v(ovalid)=$&half fall=4
meas tran y5 find v(cds_out) when v(ovalid)=$&half fall=5
meas tran y6 find v(cds_out) when v(ovalid)=$&half fall=6
meas tran y7 find v(cds_out) when v(ovalid)=$&half fall=7
meas tran far1 find v(far) when v(ovalid)=$&half fall=1
meas tran far2 find v(far) when v(ovalid)=$&half fall=2
meas tran far3 find v(far) when v(ovalid)=$&half fall=3
meas tran far4 find v(far) when v(ovalid)=$&half fall=4
meas tran far5 find v(far) when v(ovalid)=$&half fall=5
meas tran far6 find v(far) when v(ovalid)=$&half fall=6
meas tran far7 find v(far) when v(ovalid)=$&half fall=7

* each dark pixel against the black level's target, (REFP + REFN)/2 at code 32
let black1_mv = (y1 - 2.0) * 1e3
let black2_mv = (y2 - 2.0) * 1e3
let black3_mv = (y3 - 2.0) * 1e3
let black4_mv = (y4 - 2.0) * 1e3
let black5_mv = (y5 - 2.0) * 1e3
let black6_mv = (y6 - 2.0) * 1e3
let black7_mv = (y7 - 2.0) * 1e3
print black1_mv black2_mv black3_mv black4_mv black5_mv black6_mv black7_mv

* pixels 2 to 7: the spread, and a straight line in the reset level by least squares, with what the
* line leaves out: its level at 2.2 V (the frame's and the black bench's reset level) and the
* largest residual
let level = vector(6)
let black = vector(6)
let level[0] = level2
let level[1] = level3
let level[2] = level4
let level[3] = level5
let level[4] = level6
let level[5] = level7
let black[0] = black2_mv
let black[1] = black3_mv
let black[2] = black4_mv
let black[3] = black5_mv
let black[4] = black6_mv
let black[5] = black7_mv
let spread_mv = vecmax(black) - vecmin(black)
let range_v = vecmax(level) - vecmin(level)
let spread_mv_per_v = spread_mv / range_v
let slope_mv_per_v = (mean(level * black) - mean(level) * mean(black)) / (mean(level * level) - mean(level) ^ 2)
let fit_2v2_mv = mean(black) + slope_mv_per_v * (2.2 - mean(level))
let residual = abs(black - mean(black) - slope_mv_per_v * (level - mean(level)))
let residual_mv = vecmax(residual)
print spread_mv spread_mv_per_v slope_mv_per_v fit_2v2_mv residual_mv

* the waveforms, for the cause of any slope
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata low_reset_waves.txt v(cds_out) v(ovalid) v(far) v(in) v(vclamp) v(clamp_on) v(clamp_off) v(p_inprst_o) v(p_rdrst_o) v(p_rdsig_o) v(p_busen_o) v(xcolumn.inp) v(xcolumn.hold_ro) v(xcolumn.hold_so) v(xcolumn.hold_re) v(xcolumn.hold_se) v(xcolumn.xbuffer_out)
.endc
.end
