* minimum gates unless sized at the instance, since they drive only switch gates
.subckt decode_inv a y avdd avss wn=0.42 wp=1 lg=0.5
xn y a avss avss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg} nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp y a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lg} nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

.subckt decode_nor2 a b y avdd avss
xn1 y a avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 y b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1 m a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 y b m avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends

.subckt decode_nor3 a b c y avdd avss
xn1 y a avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 y b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn3 y c avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1 m1 a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp2 m2 b m1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp3 y c m2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends

.subckt decode_nand3 a b c y avdd avss
xn1 y a m1 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 m1 b m2 avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn3 m2 c avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 y a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 y b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp3 y c avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

.subckt decode_nand4 a b c d y avdd avss
xn1 y a m1 avss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xn2 m1 b m2 avss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xn3 m2 c m3 avss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xn4 m3 d avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xp1 y a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 y b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp3 y c avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp4 y d avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

.subckt decode tok busen inprst rdrst rdsig bank bankb en enb s5 s5b s3 s3b ip ipb rro rrob rso rsob rre rreb rse rseb avdd avss

* line receivers
* one minimum inverter per global line keeps the 6.4 mm phase lines light
x1 busen busenn avdd avss decode_inv
x2 inprst inprstn avdd avss decode_inv
x3 rdrst rdrstn avdd avss decode_inv
x4 rdsig rdsign avdd avss decode_inv
x5 bank bankn avdd avss decode_inv
x6 bankb bankbn avdd avss decode_inv
x7 tok tokn avdd avss decode_inv
x8 busenn busenp avdd avss decode_inv
x9 inprstn inprstp avdd avss decode_inv
x10 rdrstn rdrstp avdd avss decode_inv
x11 rdsign rdsigp avdd avss decode_inv
x12 bankn bankp avdd avss decode_inv
x13 bankbn bankbp avdd avss decode_inv

* ota enable
x20 tokn en avdd avss decode_inv wn=1 wp=2
x21 en enb avdd avss decode_inv wn=1 wp=2

* bus and sense switches
x30 tokn busenn s5x avdd avss decode_nor2
x31 s5x s5b avdd avss decode_inv wn=1 wp=2 $ s5b drives the 20/0.5 pmos of s5 and s6
x32 s5b s5 avdd avss decode_inv wn=2 wp=4

* local follower switch
x35 tokn busenp s3x avdd avss decode_nor2
x36 s3x s3b avdd avss decode_inv wn=1 wp=2
x37 s3b s3 avdd avss decode_inv wn=1 wp=2

* inp reset interlock
* ip waits until every read switch's pmos gate is back high, and reads wait for ipb high
* the long-channel pairs add about 1.5 ns, so the order holds with a gap when the lines arrive skewed
x40 rrob rreb rsob rseb rany avdd avss decode_nand4
x45 rany ranyd1 avdd avss decode_inv wn=0.42 wp=1 lg=3 $ 0.42/3 and 1/3: about 0.7 ns a stage
x46 ranyd1 ranyd avdd avss decode_inv wn=0.42 wp=1 lg=3
x41 rdrstp rdsigp ranyd req avdd avss decode_nor3
x42 tok inprstp req ipn avdd avss decode_nand3
x43 ipn ip avdd avss decode_inv wn=1 wp=2
x44 ip ipb avdd avss decode_inv wn=1 wp=2
x47 ipb ipbd1 avdd avss decode_inv wn=0.42 wp=1 lg=3
x48 ipbd1 ipoff avdd avss decode_inv wn=0.42 wp=1 lg=3

* read switches
x50 tok rdrstp bankp ipoff rron avdd avss decode_nand4
x51 rron rro avdd avss decode_inv wn=1 wp=2
x52 rro rrob avdd avss decode_inv wn=1 wp=2
x53 tok rdsigp bankp ipoff rson avdd avss decode_nand4
x54 rson rso avdd avss decode_inv wn=1 wp=2
x55 rso rsob avdd avss decode_inv wn=1 wp=2
x56 tok rdrstp bankbp ipoff rren avdd avss decode_nand4
x57 rren rre avdd avss decode_inv wn=1 wp=2
x58 rre rreb avdd avss decode_inv wn=1 wp=2
x59 tok rdsigp bankbp ipoff rsen avdd avss decode_nand4
x60 rsen rse avdd avss decode_inv wn=1 wp=2
x61 rse rseb avdd avss decode_inv wn=1 wp=2

.ends
