.subckt ota5t inp inn out en enb nbias avdd avss

* input pair
xm1 d1 inp tail avss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=4 as=17.4 ad=11.6 ps=121.74 pd=81.16 $ vov 0.053 v at ss_cold and 50 uA, short to keep inn light
xm2 out inn tail avss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=4 as=11.6 ad=11.6 ps=81.16 pd=81.16 $ matched to xm1

* mirror load
xm3 d1 d1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=2 as=8.7 ad=17.4 ps=60.58 pd=121.16 $ long for a0, wide for headroom at the top
xm4 out d1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=2 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ matched to xm3

* tail, 15x the bias diode of w=10 l=2
xm5 tail gate avss avss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=2 nf=10 as=26.1 ad=21.75 ps=183.48 pd=152.9 $ 150 uA from 10 uA for slew on the bus, wide for headroom at ss_cold

* enable on the mirror gate
xm6 nbias en gate avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm7 nbias enb gate avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm8 gate enb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends ota5t
