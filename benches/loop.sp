loop gain of the column buffer with the bus load, farthest and nearest column

* both full columns sit on the bus, so each end group holds 15 idle columns
.param idle_first=15 idle_last=15
.param select=1
.include bus_fixture.inc

* clamp closed, static lines
vclamp_on clamp_on_src 0 {vdd}
rclamp_on clamp_on_src clamp_on 100
vclamp_off clamp_off_src 0 0
rclamp_off clamp_off_src clamp_off 100

* column 1 farthest, column 128 nearest, one of them selected
* the buffers are opened between inn and the ota's inverting gate, which the column joins
vselect_1 select_1_src 0 {vdd*select}
rselect_1 select_1_src select_1 100
vdeselect_1 deselect_1_src 0 {vdd*(1-select)}
rdeselect_1 deselect_1_src deselect_1 100
vselect_128 select_128_src 0 {vdd*(1-select)}
rselect_128 select_128_src select_128 100
vdeselect_128 deselect_128_src 0 {vdd*select}
rdeselect_128 deselect_128_src deselect_128 100
xcolumn_1 inp_1 gate_1 inn_1 b1 s1 select_1 deselect_1 select_1 deselect_1 select_1 deselect_1 avss avdd
+ nbias avdd avss column_buffer
xcolumn_128 inp_128 gate_128 inn_128 b32 s32 select_128 deselect_128 select_128 deselect_128 select_128 deselect_128
+ avss avdd nbias avdd avss column_buffer

* input levels through 1 kohm, and the probe at each break point
vlevel_1 level_1_src 0 dc 1.7 ac 0
rlevel_1 level_1_src inp_1 1k
vinject_1 gate_1 inn_1 dc 0 ac 0
iinject_1 0 gate_1 dc 0 ac 0
vlevel_128 level_128_src 0 dc 1.7 ac 0
rlevel_128 level_128_src inp_128 1k
vinject_128 gate_128 inn_128 dc 0 ac 0
iinject_128 0 gate_128 dc 0 ac 0

.control
set pm_list = ( )
set peaking_list = ( )
foreach column 1 128
  if $column eq 128
    alterparam select=0
    reset
  end
  foreach level 1.2 1.45 1.7 1.95 2.2
    alter vlevel_$column dc = $level

    * voltage and current injection, then the loop gain from both
    alter vinject_$column acmag = 1
    ac dec 40 10k 2g
    let tv = -v(inn_$column)/v(gate_$column)
    set voltage_run = $curplot
    alter vinject_$column acmag = 0
    alter iinject_$column acmag = 1
    ac dec 40 10k 2g
    let tv = {$voltage_run}.tv
    let iy = i(vinject_$column)
    let ti = iy/(1-iy)
    let loop = (tv*ti-1)/(tv+ti+2)
    let loop_mag = mag(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac ugf when loop_mag=1 fall=1
    meas ac phase find loop_phase at=ugf
    let pm = 180 + phase
    let ugf_mhz = ugf/1e6
    set pm_list = ( $pm_list $&pm )
    set pm_now = $&pm
    set ugf_now = $&ugf_mhz
    alter iinject_$column acmag = 0

    * closed-loop peaking at the far end
    alter vlevel_$column acmag = 1
    ac dec 40 10k 2g
    let peaking = db(vecmax(mag(v(far)/v(inp_$column))))
    set peaking_list = ( $peaking_list $&peaking )
    alter vlevel_$column acmag = 0
    echo "column $column at $level V: phase margin $pm_now deg, crossover $ugf_now MHz, far-end peaking $&peaking dB"
  end
end

compose pm_all values $pm_list
compose peaking_all values $peaking_list
let pm_min = vecmin(pm_all)
let peaking_max = vecmax(peaking_all)
echo "pm_deg = $&pm_min"
echo "far_peaking_db = $&peaking_max"
.endc
.end
