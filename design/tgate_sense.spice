.subckt tgate_sense a b on onb avdd avss
xn a on b avss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ near minimum, no dc current
xp a onb b avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ near minimum
.ends tgate_sense
