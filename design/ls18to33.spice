.subckt ls18to33 in out outb dvdd avdd avss

* input inverter, 1.8 V
* thin-oxide devices, since a g5v0d10v5 pmos has little overdrive from 1.62 V at ss_cold
xm1 inb in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm2 inb in dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/0.15: pmos about twice the nmos

* cross-coupled stage
xm3 x in avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4/0.5: overpowers the pmos from 1.62 V at ss
xm4 y inb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm5 x y avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.42/1: weak keeper against 3.6 V
xm6 y x avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output inverters
xm7 out x avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/0.5 and 2/0.5: drives a few gates
xm8 out x avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm9 outb y avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm10 outb y avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends
