.subckt tgate_read a b on onb avdd avss
xn a on b avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ron x 100 fF under 1 ns
xp a onb b avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pmos twice nmos for the 2.2 v end
.ends tgate_read
