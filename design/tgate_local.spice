.subckt tgate_local a b on onb avdd avss
xn a on b avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ closes the follower within the pre-selection slot
xp a onb b avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small charge on inn when it opens
.ends tgate_local
