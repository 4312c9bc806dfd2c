.subckt bias ibias nbias avdd avss

* diode, mirrored 10x by every column's w=20 l=2 tail
xm1 ibias nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2/2: reference of the 20/2 tail at 10 uA

* strap from the pin to the diode and the mirror gates
r1 ibias nbias sky130_fd_pr__res_generic_m3 w=0.3 l=5

* decoupling
xc1 nbias avss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF: a column tail switched on from avss moves nbias 11 mV
.ends
