pedestal of the bootstrapped switch over the input range

* supplies
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 2
vavss avss 0 0

* phases, driver-like edges
vphi phi_src 0 pulse(0 {vdd} 400n 2n 2n 498n 1000n)
vphib phib_src 0 pulse({vdd} 0 400n 2n 2n 498n 1000n)

* read switch reference side
vref ref_src 0 1.968
rref ref_src ref 10k

* input 1.2 V
vin1 src1 0 1.2
rin1 src1 in1 1k
rphi1 phi_src phi1 100
rphib1 phib_src phib1 100
xsw1 in1 hold1 phi1 phib1 avdd avss bootsw
xch1 hold1 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd1 hold1 ref avss avdd avdd avss tgate_read

* input 1.3 V
vin2 src2 0 1.3
rin2 src2 in2 1k
rphi2 phi_src phi2 100
rphib2 phib_src phib2 100
xsw2 in2 hold2 phi2 phib2 avdd avss bootsw
xch2 hold2 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd2 hold2 ref avss avdd avdd avss tgate_read

* input 1.4 V
vin3 src3 0 1.4
rin3 src3 in3 1k
rphi3 phi_src phi3 100
rphib3 phib_src phib3 100
xsw3 in3 hold3 phi3 phib3 avdd avss bootsw
xch3 hold3 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd3 hold3 ref avss avdd avdd avss tgate_read

* input 1.5 V
vin4 src4 0 1.5
rin4 src4 in4 1k
rphi4 phi_src phi4 100
rphib4 phib_src phib4 100
xsw4 in4 hold4 phi4 phib4 avdd avss bootsw
xch4 hold4 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd4 hold4 ref avss avdd avdd avss tgate_read

* input 1.6 V
vin5 src5 0 1.6
rin5 src5 in5 1k
rphi5 phi_src phi5 100
rphib5 phib_src phib5 100
xsw5 in5 hold5 phi5 phib5 avdd avss bootsw
xch5 hold5 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd5 hold5 ref avss avdd avdd avss tgate_read

* input 1.7 V
vin6 src6 0 1.7
rin6 src6 in6 1k
rphi6 phi_src phi6 100
rphib6 phib_src phib6 100
xsw6 in6 hold6 phi6 phib6 avdd avss bootsw
xch6 hold6 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd6 hold6 ref avss avdd avdd avss tgate_read

* input 1.8 V
vin7 src7 0 1.8
rin7 src7 in7 1k
rphi7 phi_src phi7 100
rphib7 phib_src phib7 100
xsw7 in7 hold7 phi7 phib7 avdd avss bootsw
xch7 hold7 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd7 hold7 ref avss avdd avdd avss tgate_read

* input 1.9 V
vin8 src8 0 1.9
rin8 src8 in8 1k
rphi8 phi_src phi8 100
rphib8 phib_src phib8 100
xsw8 in8 hold8 phi8 phib8 avdd avss bootsw
xch8 hold8 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd8 hold8 ref avss avdd avdd avss tgate_read

* input 2.0 V
vin9 src9 0 2.0
rin9 src9 in9 1k
rphi9 phi_src phi9 100
rphib9 phib_src phib9 100
xsw9 in9 hold9 phi9 phib9 avdd avss bootsw
xch9 hold9 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd9 hold9 ref avss avdd avdd avss tgate_read

* input 2.1 V
vin10 src10 0 2.1
rin10 src10 in10 1k
rphi10 phi_src phi10 100
rphib10 phib_src phib10 100
xsw10 in10 hold10 phi10 phib10 avdd avss bootsw
xch10 hold10 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd10 hold10 ref avss avdd avdd avss tgate_read

* input 2.2 V
vin11 src11 0 2.2
rin11 src11 in11 1k
rphi11 phi_src phi11 100
rphib11 phib_src phib11 100
xsw11 in11 hold11 phi11 phib11 avdd avss bootsw
xch11 hold11 avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xrd11 hold11 ref avss avdd avdd avss tgate_read

.include ../design/bootsw.spice
.include ../design/tgate_read.spice

.control
save v(hold1) v(src1) v(hold2) v(src2) v(hold3) v(src3) v(hold4) v(src4) v(hold5) v(src5) v(hold6) v(src6) v(hold7) v(src7) v(hold8) v(src8) v(hold9) v(src9) v(hold10) v(src10) v(hold11) v(src11)
tran 0.1n 2u
linearize
let held = 19500
let ped = vector(11)
let ped[0] = v(hold1)[held] - v(src1)[held]
let ped[1] = v(hold2)[held] - v(src2)[held]
let ped[2] = v(hold3)[held] - v(src3)[held]
let ped[3] = v(hold4)[held] - v(src4)[held]
let ped[4] = v(hold5)[held] - v(src5)[held]
let ped[5] = v(hold6)[held] - v(src6)[held]
let ped[6] = v(hold7)[held] - v(src7)[held]
let ped[7] = v(hold8)[held] - v(src8)[held]
let ped[8] = v(hold9)[held] - v(src9)[held]
let ped[9] = v(hold10)[held] - v(src10)[held]
let ped[10] = v(hold11)[held] - v(src11)[held]
let pedestal_pp_mv = 1000 * (vecmax(ped) - vecmin(ped))
let pedestal_mean_mv = 1000 * mean(ped)
print pedestal_pp_mv
print pedestal_mean_mv
.endc

.end
