bootstrap start-up while the analog supply ramps from zero

* supply ramp, 10 us, through the supply's own resistance
vavdd avdd_src 0 pwl(0 0 10u {vdd})
ravdd avdd_src avdd 10
vavss avss 0 0

* phases from a driver on the ramping supply
vphi phi_src 0 pwl(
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
vphib phib_src 0 pwl(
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
rphi phi_src phi 100
rphib phib_src phib 100

* top of the input range, the stress case
vin src 0 2.2
rin src in 1k

xsw in hold phi phib avdd avss bootsw
xch hold avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
vref ref_src 0 1.968
rref ref_src ref 10k
xrd hold ref avss avdd avdd avss tgate_read

.include ../design/bootsw.spice
.include ../design/tgate_read.spice

.control
save v(avdd) v(hold) v(in) v(phi) v(phib) v(xsw.bot) v(xsw.g) v(xsw.link) v(xsw.mid) v(xsw.top) v(xsw.x)
tran 0.1n 13u

* first hold after the ramp against the fifth
linearize v(hold)
let startup_err_mv = 1000 * abs(v(hold)[102500] - v(hold)[126500])
print startup_err_mv
setplot tran1

* gate and channel stress of every device
let boot_vgs_max_v = 0
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(xsw.g) - v(hold))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(xsw.g) - v(xsw.bot))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(phi) - v(xsw.link))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(phib) - v(xsw.link))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(xsw.g) - v(xsw.top))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(phib) - 0)))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(xsw.x) - v(xsw.top))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(xsw.g) - v(xsw.top))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(xsw.g) - v(xsw.bot))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(phi) - v(xsw.bot))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(phi) - v(avdd))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(avdd) - v(xsw.mid))))
let boot_vgs_max_v = max(boot_vgs_max_v, vecmax(abs(v(phib) - 0)))
print boot_vgs_max_v
let boot_vgd_max_v = 0
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(xsw.g) - v(in))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(xsw.g) - v(xsw.link))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(phi) - v(in))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(phib) - v(in))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(xsw.g) - v(avdd))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(phib) - v(xsw.bot))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(xsw.x) - v(xsw.g))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(xsw.g) - v(xsw.x))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(xsw.g) - v(xsw.x))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(phi) - v(xsw.x))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(phi) - v(xsw.x))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(avdd) - v(xsw.g))))
let boot_vgd_max_v = max(boot_vgd_max_v, vecmax(abs(v(phib) - v(xsw.mid))))
print boot_vgd_max_v
let boot_vds_max_v = 0
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(in) - v(hold))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.link) - v(xsw.bot))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(in) - v(xsw.link))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(in) - v(xsw.link))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(avdd) - v(xsw.top))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.bot) - 0)))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.g) - v(xsw.top))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.x) - v(xsw.top))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.x) - v(xsw.bot))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.x) - v(xsw.bot))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.x) - v(avdd))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.g) - v(xsw.mid))))
let boot_vds_max_v = max(boot_vds_max_v, vecmax(abs(v(xsw.mid) - 0)))
print boot_vds_max_v
.endc

.end
