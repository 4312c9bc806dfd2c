bootstrap start-up while the analog supply ramps from zero, on one column slice

* supply ramp, 10 us, through the supply's own resistance
vavdd avdd_src 0 pwl(0 0 10u {vdd})
ravdd avdd_src avdd 10
vdvdd dvdd_src 0 {vlogic}
rdvdd dvdd_src dvdd 2
vavss avss 0 0

* bias and reference, both from the ramping supply
ibias avdd ibias 10u
xbias ibias nbias avdd avss bias
vrefn refn_src 0 pwl(0 0 10u {refn_level})
rrefn refn_src refn 50

* token held in reset, so decode keeps the read switches and the buffer off
vrst rst_src 0 0
rrst rst_src rst_n 50
rtok_in rst_src tok_in 50
rtok_clk rst_src tok_clk 50
vline line_src 0 0
rbusen line_src busen 100
rinprst line_src inprst 100
rrdrst line_src rdrst 100
rrdsig line_src rdsig 100
rbank line_src bank 100
vramp ramp_src 0 pwl(0 0 10u {vdd})
rbankb ramp_src bankb 100

* ro phases from a driver on the ramping supply
vphi_ro phi_ro_src 0 pwl(
+ 0n 0 200n 0 202n {0.0202*vdd} 600n {0.06*vdd} 602n 0 800n 0 802n {0.0802*vdd}
+ 1200n {0.12*vdd} 1202n 0 1400n 0 1402n {0.1402*vdd} 1800n {0.18*vdd} 1802n 0 2000n 0
+ 2002n {0.2002*vdd} 2400n {0.24*vdd} 2402n 0 2600n 0 2602n {0.2602*vdd} 3000n {0.3*vdd}
+ 3002n 0 3200n 0 3202n {0.3202*vdd} 3600n {0.36*vdd} 3602n 0 3800n 0 3802n {0.3802*vdd}
+ 4200n {0.42*vdd} 4202n 0 4400n 0 4402n {0.4402*vdd} 4800n {0.48*vdd} 4802n 0 5000n 0
+ 5002n {0.5002*vdd} 5400n {0.54*vdd} 5402n 0 5600n 0 5602n {0.5602*vdd} 6000n {0.6*vdd}
+ 6002n 0 6200n 0 6202n {0.6202*vdd} 6600n {0.66*vdd} 6602n 0 6800n 0 6802n {0.6802*vdd}
+ 7200n {0.72*vdd} 7202n 0 7400n 0 7402n {0.7402*vdd} 7800n {0.78*vdd} 7802n 0 8000n 0
+ 8002n {0.8002*vdd} 8400n {0.84*vdd} 8402n 0 8600n 0 8602n {0.8602*vdd} 9000n {0.9*vdd}
+ 9002n 0 9200n 0 9202n {0.9202*vdd} 9600n {0.96*vdd} 9602n 0 9800n 0 9802n {0.9802*vdd}
+ 10000n {vdd} 10200n {vdd} 10202n 0 10400n 0 10402n {vdd} 10800n {vdd} 10802n 0 11000n 0
+ 11002n {vdd} 11400n {vdd} 11402n 0 11600n 0 11602n {vdd} 12000n {vdd} 12002n 0 12200n 0
+ 12202n {vdd} 12600n {vdd} 12602n 0 12800n 0 12802n {vdd} 13200n {vdd} 13202n 0)
vphib_ro phib_ro_src 0 pwl(
+ 0n 0 200n {0.02*vdd} 202n 0 600n 0 602n {0.0602*vdd} 800n {0.08*vdd} 802n 0 1200n 0
+ 1202n {0.1202*vdd} 1400n {0.14*vdd} 1402n 0 1800n 0 1802n {0.1802*vdd} 2000n {0.2*vdd}
+ 2002n 0 2400n 0 2402n {0.2402*vdd} 2600n {0.26*vdd} 2602n 0 3000n 0 3002n {0.3002*vdd}
+ 3200n {0.32*vdd} 3202n 0 3600n 0 3602n {0.3602*vdd} 3800n {0.38*vdd} 3802n 0 4200n 0
+ 4202n {0.4202*vdd} 4400n {0.44*vdd} 4402n 0 4800n 0 4802n {0.4802*vdd} 5000n {0.5*vdd}
+ 5002n 0 5400n 0 5402n {0.5402*vdd} 5600n {0.56*vdd} 5602n 0 6000n 0 6002n {0.6002*vdd}
+ 6200n {0.62*vdd} 6202n 0 6600n 0 6602n {0.6602*vdd} 6800n {0.68*vdd} 6802n 0 7200n 0
+ 7202n {0.7202*vdd} 7400n {0.74*vdd} 7402n 0 7800n 0 7802n {0.7802*vdd} 8000n {0.8*vdd}
+ 8002n 0 8400n 0 8402n {0.8402*vdd} 8600n {0.86*vdd} 8602n 0 9000n 0 9002n {0.9002*vdd}
+ 9200n {0.92*vdd} 9202n 0 9600n 0 9602n {0.9602*vdd} 9800n {0.98*vdd} 9802n 0 10000n 0
+ 10200n 0 10202n {vdd} 10400n {vdd} 10402n 0 10800n 0 10802n {vdd} 11000n {vdd} 11002n 0
+ 11400n 0 11402n {vdd} 11600n {vdd} 11602n 0 12000n 0 12002n {vdd} 12200n {vdd} 12202n 0
+ 12600n 0 12602n {vdd} 12800n {vdd} 12802n 0 13200n 0 13202n {vdd})
rphi_ro phi_ro_src phi_ro 100
rphib_ro phib_ro_src phib_ro 100

* the other three banks idle
rphi_so line_src phi_so 100
rphi_re line_src phi_re 100
rphi_se line_src phi_se 100
rphib_so ramp_src phib_so 100
rphib_re ramp_src phib_re 100
rphib_se ramp_src phib_se 100

* top of the input range, the stress case
vin src 0 2.2
rin src in 1k

xcol in bus sense refn tok_in tok_out tok_clk rst_n busen inprst rdrst rdsig bank bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column

* the other three columns of the bus tap
xload bus sense refn nbias avdd avss column_load n=3

.include ../design/column.spice
.include ../design/column_load.spice
.include ../design/bias.spice
.include levels.inc

.control
save v(avdd) v(in) v(phi_ro) v(phib_ro) v(xcol.hold_ro) v(xcol.xsample_ro_bot) v(xcol.xsample_ro_g)
+ v(xcol.xsample_ro_link) v(xcol.xsample_ro_mid) v(xcol.xsample_ro_top) v(xcol.xsample_ro_x)
tran 1n 13u 0 10n

* first hold after the ramp against the fifth, 48 ns into each
linearize v(xcol.hold_ro)
let startup_err_mv = 1000 * abs(v(xcol.hold_ro)[10250] - v(xcol.hold_ro)[12650])
print startup_err_mv
setplot tran1

* gate and channel stress of every device of the clocked bootstrap
let hold = v(xcol.hold_ro)
let phi = v(phi_ro)
let phib = v(phib_ro)
let g = v(xcol.xsample_ro_g)
let bot = v(xcol.xsample_ro_bot)
let link = v(xcol.xsample_ro_link)
let mid = v(xcol.xsample_ro_mid)
let top = v(xcol.xsample_ro_top)
let x = v(xcol.xsample_ro_x)
let boot_vgs_max_v = 0
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(g - hold)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(g - bot)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(phi - link)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(phib - link)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(g - top)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(phib - 0)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(x - top)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(g - top)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(g - bot)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(phi - bot)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(phi - v(avdd))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(avdd) - mid)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(phib - 0)))
print boot_vgs_max_v
let boot_vgd_max_v = 0
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(g - v(in))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(g - link)))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(phi - v(in))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(phib - v(in))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(g - v(avdd))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(phib - bot)))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(x - g)))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(g - x)))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(g - x)))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(phi - x)))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(phi - x)))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(avdd) - g)))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(phib - mid)))
print boot_vgd_max_v
let boot_vds_max_v = 0
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(in) - hold)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(link - bot)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(in) - link)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(in) - link)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(avdd) - top)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(bot - 0)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(g - top)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(x - top)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(x - bot)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(x - bot)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(x - v(avdd))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(g - mid)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(mid - 0)))
print boot_vds_max_v
.endc

.end
