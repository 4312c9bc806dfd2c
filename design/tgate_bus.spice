.subckt tgate_bus a b on onb avdd avss
xn a on b avss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ ron against 128 off junctions, elmore optimum at ss_hot
xp a onb b avdd sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ pmos twice nmos, so the 2.2 v end stays low ohmic at 3.0 v
.ends tgate_bus
