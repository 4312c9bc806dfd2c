follower sweep of the column buffer with s3 closed, tail headroom and open-loop gain
.include ../design/column_buffer.spice
.include ../design/ota5t.spice
.include ../design/tgate_bus.spice
.include ../design/tgate_sense.spice
.include ../design/tgate_local.spice
.include ../design/bias.spice

.param level=1.7


* supplies and bias
vavss avss 0 0
vavdd supply 0 {vdd}
ravdd supply avdd 0.5
iref avdd ibias 10u
xbias ibias nbias avdd avss bias

* input through the 1 kohm of the pga
vin in_source 0 {level}
rin in_source inp 1k

* pre-selected column: local follower, s5 and s6 open, opened at the ota's inverting gate
xbuffer inp gate inn bus sense avdd avss avss avdd avss avdd avdd avss nbias avdd avss column_buffer
vz gate inn dc 0 ac 0
iz 0 gate dc 0 ac 0
rbus bus avss 1meg
rsense sense avss 1meg

.control
save inp xbuffer.out xbuffer.xota.tail
dc vin 1.15 2.25 0.01
let error = abs(v(xbuffer.out) - v(inp))
meas dc error_max max error
meas dc tail_min min v(xbuffer.xota.tail)
let follower_err = error_max*1e3
echo "follower_err_mv = $&follower_err"
echo "tail_vds_min_v = $&tail_min"

* open-loop gain at dc, by series voltage and shunt current injection at the inn gate
set gains = ( )
foreach level 1.2 1.45 1.7 1.95 2.2
  alterparam level=$level
  reset
  alter @vz[acmag]=1
  alter @iz[acmag]=0
  ac lin 1 10 10
  let tv = -v(inn)/v(gate)
  set voltage_run = $curplot
  alter @vz[acmag]=0
  alter @iz[acmag]=1
  ac lin 1 10 10
  let tv = {$voltage_run}.tv
  let iy = i(vz)
  let ti = iy/(1-iy)
  let gain = mag((tv*ti-1)/(tv+ti+2))
  set gains = ( $gains $&gain )
end
compose a0 values $gains
let a0_min = db(vecmin(a0))
let a0_spread = (vecmax(a0) - vecmin(a0))/vecmax(a0)*100
echo "a0_min_db = $&a0_min"
echo "a0_spread_pct = $&a0_spread"
.endc
.end
