.subckt bootsw vin vout phi phib avdd avss

* sampling switch
xms vin g vout avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2/0.5: small channel charge for the pedestal, still tracks 1 kohm + 2 pF to 0.1 mV in 50 ns at tt

* boost capacitor
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF: boosts the gate by 2.9 V at 3.3 V after sharing with the gate node

* bottom plate to the input, on phase
xmin link g bot avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ waits for the gate, so the top plate is released before the bottom rises
xmbn vin phi link avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmbp vin phib link avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* top plate charge, off phase
xmct avdd g top top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gate low in the off phase, so it works from the first cycle
xmbot bot phib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak: the gate must fall before the bottom plate does

* top plate to gate, on phase
xmp g x top top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmxp x g top top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ loses to xmxk at turn-on
xmxg x g bot avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmxk x phi bot avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmxa x phi avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lifts x without the gate node, else the top plate can hold the gate near 2 V after turn-off

* gate pull-down, cascoded
xmgc g avdd mid avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode: the gate reaches vin + avdd
xmgd mid phib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak: a slower start of the turn-off sends more channel charge back to the input

.ends bootsw
