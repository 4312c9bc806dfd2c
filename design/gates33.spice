* minimum gates unless sized at the instance
.subckt gates33_inv a y avdd avss wn=0.42 wp=1 lg=0.5
xn y a avss avss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg} nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp y a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lg} nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

.subckt gates33_nand2 a b y avdd avss
xn1 y a m avss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn2 m b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp1 y a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 y b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

.subckt gates33_nand3 a b c y avdd avss
xn1 y a m1 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 m1 b m2 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn3 m2 c avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 y a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 y b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp3 y c avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

.subckt gates33_nand4 a b c d y avdd avss
xn1 y a m1 avss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xn2 m1 b m2 avss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xn3 m2 c m3 avss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xn4 m3 d avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xp1 y a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 y b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp3 y c avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp4 y d avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

.subckt gates33_nor2 a b y avdd avss
xn1 y a avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 y b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1 m a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 y b m avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends

.subckt gates33_nor3 a b c y avdd avss
xn1 y a avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 y b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn3 y c avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1 m1 a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp2 m2 b m1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp3 y c m2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends
