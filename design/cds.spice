.subckt cds far out vclamp clamp clampb avdd avss

* sampling capacitor
xcs out far sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF at tt, bottom plate and its parasitic on the bus side

* clamp, well on vclamp
xmc out clampb vclamp vclamp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 10/0.5: 1.2 kohm at vsg 2 V, ss_cold
xmd out clamp out vclamp sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ half-size dummy takes back the clamp's share of channel charge and overlap

.ends cds
