settle of the farthest column on the full bus, dual loop, rising and falling 1.0 V steps

.param dual=1
.include settle.inc

.control
echo "settle_ns = $&worst_ns"
echo "settle_rise_ns = $&rise_ns"
echo "settle_fall_ns = $&fall_ns"
echo "far_err_200ns_mv = $&err_mv"
echo "near_peak_margin_v = $&margin"
echo "step_v = $&step"
.endc
.end
