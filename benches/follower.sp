follower sweep of the column buffer with s3 closed, tail headroom and open-loop gain
.include ../design/ota5t.spice
.include ../design/tgate_bus.spice
.include ../design/tgate_sense.spice
.include ../design/tgate_local.spice
.include ../design/tgate_read.spice

.param level=1.7


* supplies and bias
vavss avss 0 0
vavdd supply 0 {vdd}
ravdd supply avdd 0.5
iref avdd ibias 10u
xbias ibias nbias avdd avss bias

* input through a closed read switch
vin in_source 0 {level}
rin in_source hold 1k
xhold hold avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xread hold inp avdd avss avdd avss tgate_read
cinp inp avss {100f*sw_fox_cap}

* pre-selected column: local follower, s5 and s6 open
xbuffer inp gate out avdd avss nbias avdd avss ota5t
vz gate inn dc 0 ac 0
iz 0 gate dc 0 ac 0
xrz out inn avss sky130_fd_pr__res_high_po w=0.35 l=25
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xs3 out inn avdd avss avdd avss tgate_local
xs5 out bus avss avdd avdd avss tgate_bus
xs6 inn sense avss avdd avdd avss tgate_sense
rbus bus avss 1meg
rsense sense avss 1meg

.control
save inp out xbuffer.tail
dc vin 1.15 2.25 0.01
let error = abs(v(out) - v(inp))
meas dc error_max max error
meas dc tail_min min v(xbuffer.tail)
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
