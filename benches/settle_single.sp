settle of the farthest column on the full bus, single loop (S6 open, S3 closed)

.param dual=0
.include settle.inc

.control
echo "settle_single_ns = $&worst_ns"
echo "settle_single_rise_ns = $&rise_ns"
echo "settle_single_fall_ns = $&fall_ns"
echo "single_far_err_200ns_mv = $&err_mv"
echo "single_near_peak_margin_v = $&margin"
echo "single_step_v = $&step"
.endc
.end
