pedestal of the bootstrapped switches over the input range, on one column slice

* supplies
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 2
vdvdd dvdd_src 0 {vlogic}
rdvdd dvdd_src dvdd 2
vavss avss 0 0

* bias and reference from the board
vbias_supply bias_src 0 {vdd}
ibias bias_src ibias 10u
xbias ibias nbias avdd avss bias
vrefn refn_src 0 {refn_level}
rrefn refn_src refn 50

* no token: reset released, no clock, so decode keeps the read switches and the buffer off
vrst rst_src 0 pwl(0 0 100n 0 101n {vlogic})
rrst rst_src rst_n 50
vtok tok_src 0 0
rtok_in tok_src tok_in 50
rtok_clk tok_src tok_clk 50

* read lines idle, as in the sampling slots
vline line_src 0 0
rbusen line_src busen 100
rinprst line_src inprst 100
rrdrst line_src rdrst 100
rrdsig line_src rdsig 100
rbank line_src bank 100
vbankb bankb_src 0 {vdd}
rbankb bankb_src bankb 100

* eleven levels sampled in turn into the four hold capacitors, ro so re se ro ...
* sequencer windows: 800 ns for a reset sample, 600 ns for a signal sample 200 ns after it,
* and the idle span between two lines cut to 200 ns
vphi_ro phi_ro_src 0 pwl(0 0 300n 0 302n {vdd} 1100n {vdd} 1102n 0
+ 3900n 0 3902n {vdd} 4700n {vdd} 4702n 0 7500n 0 7502n {vdd} 8300n {vdd} 8302n 0)
vphib_ro phib_ro_src 0 pwl(0 {vdd} 300n {vdd} 302n 0 1100n 0 1102n {vdd}
+ 3900n {vdd} 3902n 0 4700n 0 4702n {vdd} 7500n {vdd} 7502n 0 8300n 0 8302n {vdd})
vphi_so phi_so_src 0 pwl(0 0 1300n 0 1302n {vdd} 1900n {vdd} 1902n 0
+ 4900n 0 4902n {vdd} 5500n {vdd} 5502n 0 8500n 0 8502n {vdd} 9100n {vdd} 9102n 0)
vphib_so phib_so_src 0 pwl(0 {vdd} 1300n {vdd} 1302n 0 1900n 0 1902n {vdd}
+ 4900n {vdd} 4902n 0 5500n 0 5502n {vdd} 8500n {vdd} 8502n 0 9100n 0 9102n {vdd})
vphi_re phi_re_src 0 pwl(0 0 2100n 0 2102n {vdd} 2900n {vdd} 2902n 0
+ 5700n 0 5702n {vdd} 6500n {vdd} 6502n 0 9300n 0 9302n {vdd} 10100n {vdd} 10102n 0)
vphib_re phib_re_src 0 pwl(0 {vdd} 2100n {vdd} 2102n 0 2900n 0 2902n {vdd}
+ 5700n {vdd} 5702n 0 6500n 0 6502n {vdd} 9300n {vdd} 9302n 0 10100n 0 10102n {vdd})
vphi_se phi_se_src 0 pwl(0 0 3100n 0 3102n {vdd} 3700n {vdd} 3702n 0
+ 6700n 0 6702n {vdd} 7300n {vdd} 7302n 0)
vphib_se phib_se_src 0 pwl(0 {vdd} 3100n {vdd} 3102n 0 3700n 0 3702n {vdd}
+ 6700n {vdd} 6702n 0 7300n 0 7302n {vdd})
rphi_ro phi_ro_src phi_ro 100
rphib_ro phib_ro_src phib_ro 100
rphi_so phi_so_src phi_so 100
rphib_so phib_so_src phib_so 100
rphi_re phi_re_src phi_re 100
rphib_re phib_re_src phib_re 100
rphi_se phi_se_src phi_se 100
rphib_se phib_se_src phib_se 100

* pga output through 1 kohm, 1.2 to 2.2 V in 0.1 V steps, moving 20 ns after each hold edge
vpga pga 0 pwl(0 1.2 1120n 1.2 1140n 1.3 1920n 1.3 1940n 1.4 2920n 1.4 2940n 1.5
+ 3720n 1.5 3740n 1.6 4720n 1.6 4740n 1.7 5520n 1.7 5540n 1.8 6520n 1.8 6540n 1.9
+ 7320n 1.9 7340n 2.0 8320n 2.0 8340n 2.1 9120n 2.1 9140n 2.2)
rpga pga in 1k

xcol in bus sense refn tok_in tok_out tok_clk rst_n busen inprst rdrst rdsig bank bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column

* the other three columns of the bus tap
xload bus sense refn nbias avdd avss column_load n=3

.include ../design/column.spice
.include ../design/column_load.spice
.include ../design/bias.spice
.include levels.inc

.control
save v(pga) v(xcol.hold_ro) v(xcol.hold_so) v(xcol.hold_re) v(xcol.hold_se)
tran 1n 10250n 0 10n
linearize

* each hold 150 ns after its edge, when every bootstrap is at rest, against the level 10 ns before
let ped = vector(11)
let ped[0] = v(xcol.hold_ro)[1250] - v(pga)[1090]
let ped[1] = v(xcol.hold_so)[2050] - v(pga)[1890]
let ped[2] = v(xcol.hold_re)[3050] - v(pga)[2890]
let ped[3] = v(xcol.hold_se)[3850] - v(pga)[3690]
let ped[4] = v(xcol.hold_ro)[4850] - v(pga)[4690]
let ped[5] = v(xcol.hold_so)[5650] - v(pga)[5490]
let ped[6] = v(xcol.hold_re)[6650] - v(pga)[6490]
let ped[7] = v(xcol.hold_se)[7450] - v(pga)[7290]
let ped[8] = v(xcol.hold_ro)[8450] - v(pga)[8290]
let ped[9] = v(xcol.hold_so)[9250] - v(pga)[9090]
let ped[10] = v(xcol.hold_re)[10250] - v(pga)[10090]
print ped

let pedestal_pp_mv = 1000 * (vecmax(ped) - vecmin(ped))
let pedestal_mean_mv = 1000 * mean(ped)
print pedestal_pp_mv
print pedestal_mean_mv
.endc

.end
