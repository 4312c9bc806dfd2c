inl: column 1 through the bus and the sampler at eleven signal levels, one a line

.include build/inl_phases.inc
.include readout.inc
.save v(cds_out) v(ovalid)

.meas tran y1 find v(cds_out) when v(ovalid)={vlogic/2} fall=1
.meas tran y2 find v(cds_out) when v(ovalid)={vlogic/2} fall=2
.meas tran y3 find v(cds_out) when v(ovalid)={vlogic/2} fall=3
.meas tran y4 find v(cds_out) when v(ovalid)={vlogic/2} fall=4
.meas tran y5 find v(cds_out) when v(ovalid)={vlogic/2} fall=5
.meas tran y6 find v(cds_out) when v(ovalid)={vlogic/2} fall=6
.meas tran y7 find v(cds_out) when v(ovalid)={vlogic/2} fall=7
.meas tran y8 find v(cds_out) when v(ovalid)={vlogic/2} fall=8
.meas tran y9 find v(cds_out) when v(ovalid)={vlogic/2} fall=9
.meas tran y10 find v(cds_out) when v(ovalid)={vlogic/2} fall=10
.meas tran y11 find v(cds_out) when v(ovalid)={vlogic/2} fall=11
.meas tran x1 param='signal1-reset1'
.meas tran x2 param='signal2-reset2'
.meas tran x3 param='signal3-reset3'
.meas tran x4 param='signal4-reset4'
.meas tran x5 param='signal5-reset5'
.meas tran x6 param='signal6-reset6'
.meas tran x7 param='signal7-reset7'
.meas tran x8 param='signal8-reset8'
.meas tran x9 param='signal9-reset9'
.meas tran x10 param='signal10-reset10'
.meas tran x11 param='signal11-reset11'
.end
