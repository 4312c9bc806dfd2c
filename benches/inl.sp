inl: one column through the bus and the sampler at eleven signal levels

.param vrst=2.2 vsig=2.2
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=1
.include readout_phases.inc
.include readout.inc

.control
echo "count = 11" > readings.txt
let index = 0
foreach level 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2
  alterparam vsig = $level
  reset
  tran 2n 1300n
  meas tran level_out find v(cds_out) at=1295n
  let index = index + 1
  let x = $level - 2.2
  echo "x$&index = $&x" >> readings.txt
  echo "y$&index = $&level_out" >> readings.txt
end
.endc
.end
