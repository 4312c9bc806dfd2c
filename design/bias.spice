.subckt bias ibias nbias avdd avss

* diode, mirrored 15x by every column's w=150 l=2 tail
xm1 ibias nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 10/2: low vov, so the 150/2 tail keeps its headroom at ss_cold

* strap from the pin to the diode and the mirror gates
r1 ibias nbias sky130_fd_pr__res_generic_m3 w=0.3 l=5

* decoupling
xc1 nbias avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 100 pF: a tail switched on mid-slot moves nbias 5 mV, slowly enough to cancel in cds
.ends
