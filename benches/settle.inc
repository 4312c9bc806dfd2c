* column 1 on the full bus stepping between a 1.2 V and a 2.2 V level, both edges
* the deck sets dual: 1 closes S6 with S3 open, 0 opens S6 and closes S3

.param idle_first=15 idle_last=16
.include bus_fixture.inc

* clamp closed, static lines
vclamp_on clamp_on_src 0 {vdd}
rclamp_on clamp_on_src clamp_on 100
vclamp_off clamp_off_src 0 0
rclamp_off clamp_off_src clamp_off 100

* static controls, 100 ohm drivers
ven en_src 0 {vdd}
ren en_src en 100
venb enb_src 0 0
renb enb_src enb 100
vbusen busen_src 0 {vdd}
rbusen busen_src busen 100
vbusenb busenb_src 0 0
rbusenb busenb_src busenb 100
vsense sense_src 0 {vdd*dual}
rsense sense_src sense_on 100
vsenseb senseb_src 0 {vdd*(1-dual)}
rsenseb senseb_src sense_off 100
vlocal local_src 0 {vdd*(1-dual)}
rlocal local_src local_on 100
vlocalb localb_src 0 {vdd*dual}
rlocalb localb_src local_off 100

* reads: a (1.2 V at the far end) until 400 ns, b (2.2 V) until 800 ns, then a again, inp reset between them
vrda rda_src 0 pwl(0 0 20n 0 22n {vdd} 400n {vdd} 402n 0 818n 0 820n {vdd})
rrda rda_src rda 100
vrdab rdab_src 0 pwl(0 {vdd} 20n {vdd} 22n 0 400n 0 402n {vdd} 818n {vdd} 820n 0)
rrdab rdab_src rdab 100
vrdb rdb_src 0 pwl(0 0 418n 0 420n {vdd} 800n {vdd} 802n 0)
rrdb rdb_src rdb 100
vrdbb rdbb_src 0 pwl(0 {vdd} 418n {vdd} 420n 0 800n 0 802n {vdd})
rrdbb rdbb_src rdbb 100
vrst rst_src 0 pwl(0 {vdd} 16n {vdd} 18n 0 404n 0 406n {vdd} 416n {vdd} 418n 0 804n 0 806n {vdd} 816n {vdd} 818n 0)
rrst rst_src rst 100
vrstb rstb_src 0 pwl(0 0 16n 0 18n {vdd} 404n {vdd} 406n 0 416n 0 418n {vdd} 804n {vdd} 806n 0 816n 0 818n {vdd})
rrstb rstb_src rstb 100

* column 1: two banks' capacitors, read and reset switches as in the column
xhold_a hold_a avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_b hold_b avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_c hold_c avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_d hold_d avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xread_a hold_a inp rda rdab avdd avss tgate_read
xread_b hold_b inp rdb rdbb avdd avss tgate_read
xread_c hold_c inp avss avdd avdd avss tgate_read
xread_d hold_d inp avss avdd avdd avss tgate_read
xreset inp refn rst rstb avdd avss tgate_read
cinp inp avss {8f*sw_fox_cap}
xbuffer inp b1 s1 en enb busen busenb sense_on sense_off local_on local_off nbias avdd avss column_buffer
.ic v(hold_a)=1.10 v(hold_b)=2.21 v(hold_c)=1.7 v(hold_d)=1.7

.control
save far xbuffer.out avdd
tran 0.1n 1200n

meas tran supply find v(avdd) at=100n
meas tran final_rise find v(far) at=795n
meas tran final_fall find v(far) at=1195n
let error_rise = abs(v(far) - final_rise)
let error_fall = abs(v(far) - final_fall)
meas tran settled_rise when error_rise=1m cross=last from=400n to=795n
meas tran settled_fall when error_fall=1m cross=last from=800n to=1195n
meas tran far_rise_200 find v(far) at=600n
meas tran far_fall_200 find v(far) at=1000n
meas tran near_peak max v(xbuffer.out) from=400n to=1200n

let rise_ns = (settled_rise - 400n)*1e9
let fall_ns = (settled_fall - 800n)*1e9
let worst_ns = max(rise_ns, fall_ns)
let err_rise_mv = abs(far_rise_200 - final_rise)*1e3
let err_fall_mv = abs(far_fall_200 - final_fall)*1e3
let err_mv = max(err_rise_mv, err_fall_mv)
let margin = supply - 0.2 - near_peak
let step = final_rise - final_fall
.endc
