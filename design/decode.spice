.subckt decode tok busen inprst rdrst rdsig bank bankb en enb s5 s5b s3 s3b ip ipb rro rrob rso rsob rre rreb rse rseb avdd avss

* line receivers
* one minimum inverter a column on each line keeps the 6.4 mm column lines light
x1 busen busenn avdd avss gates33_inv
x2 inprst inprstn avdd avss gates33_inv
x3 rdrst rdrstn avdd avss gates33_inv
x4 rdsig rdsign avdd avss gates33_inv
x5 bank bankn avdd avss gates33_inv
x6 bankb bankbn avdd avss gates33_inv
x7 tok tokn avdd avss gates33_inv
x8 busenn busenp avdd avss gates33_inv
x9 inprstn inprstp avdd avss gates33_inv
x10 rdrstn rdrstp avdd avss gates33_inv
x11 rdsign rdsigp avdd avss gates33_inv
x12 bankn bankp avdd avss gates33_inv
x13 bankbn bankbp avdd avss gates33_inv

* ota enable
x20 tokn en avdd avss gates33_inv wn=1 wp=2
x21 en enb avdd avss gates33_inv wn=1 wp=2

* bus and sense switches
x30 tokn busenn s5x avdd avss gates33_nor2
x31 s5x s5b avdd avss gates33_inv wn=1 wp=2 $ s5b drives the 7/0.5 and 1/0.5 pmos of s5 and s6
x32 s5b s5 avdd avss gates33_inv wn=2 wp=4

* local follower switch
x35 tokn busenp s3x avdd avss gates33_nor2
x36 s3x s3b avdd avss gates33_inv wn=1 wp=2
x37 s3b s3 avdd avss gates33_inv wn=1 wp=2

* inp reset interlock
* ip waits until rdrst and rdsig are low and every read switch's pmos gate is back high,
* and the reads wait until ipb has been high for two slow stages
* the long-channel pairs add about 1.5 ns, so the order holds with a gap when the lines arrive skewed
x40 rrob rreb rsob rseb rany avdd avss gates33_nand4
x45 rany ranyd1 avdd avss gates33_inv wn=0.42 wp=1 lg=3 $ 0.42/3 and 1/3: about 0.7 ns a stage
x46 ranyd1 ranyd avdd avss gates33_inv wn=0.42 wp=1 lg=3
x41 rdrstp rdsigp ranyd req avdd avss gates33_nor3
x42 tok inprstp req ipn avdd avss gates33_nand3
x43 ipn ip avdd avss gates33_inv wn=1 wp=2
x44 ip ipb avdd avss gates33_inv wn=1 wp=2
x47 ipb ipbd1 avdd avss gates33_inv wn=0.42 wp=1 lg=3
x48 ipbd1 ipoff avdd avss gates33_inv wn=0.42 wp=1 lg=3

* read switches
x50 tok rdrstp bankp ipoff rron avdd avss gates33_nand4
x51 rron rro avdd avss gates33_inv wn=1 wp=2
x52 rro rrob avdd avss gates33_inv wn=1 wp=2
x53 tok rdsigp bankp ipoff rson avdd avss gates33_nand4
x54 rson rso avdd avss gates33_inv wn=1 wp=2
x55 rso rsob avdd avss gates33_inv wn=1 wp=2
x56 tok rdrstp bankbp ipoff rren avdd avss gates33_nand4
x57 rren rre avdd avss gates33_inv wn=1 wp=2
x58 rre rreb avdd avss gates33_inv wn=1 wp=2
x59 tok rdsigp bankbp ipoff rsen avdd avss gates33_nand4
x60 rsen rse avdd avss gates33_inv wn=1 wp=2
x61 rse rseb avdd avss gates33_inv wn=1 wp=2

.ends
