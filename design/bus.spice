.subckt bus b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32
+ far avss

* bus, 32 segments of 11940/32 ohm on metal 3
rb1 b1 b2 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb2 b2 b3 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb3 b3 b4 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb4 b4 b5 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb5 b5 b6 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb6 b6 b7 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb7 b7 b8 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb8 b8 b9 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb9 b9 b10 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb10 b10 b11 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb11 b11 b12 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb12 b12 b13 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb13 b13 b14 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb14 b14 b15 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb15 b15 b16 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb16 b16 b17 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb17 b17 b18 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb18 b18 b19 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb19 b19 b20 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb20 b20 b21 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb21 b21 b22 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb22 b22 b23 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb23 b23 b24 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb24 b24 b25 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb25 b25 b26 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb26 b26 b27 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb27 b27 b28 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb28 b28 b29 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb29 b29 b30 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb30 b30 b31 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb31 b31 b32 sky130_fd_pr__res_generic_m3 w=0.3 l=2230
rb32 b32 far sky130_fd_pr__res_generic_m3 w=0.3 l=2230

* sense line, 32 segments of 1000/32 ohm on metal 4
rs1 s1 s2 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs2 s2 s3 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs3 s3 s4 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs4 s4 s5 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs5 s5 s6 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs6 s6 s7 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs7 s7 s8 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs8 s8 s9 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs9 s9 s10 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs10 s10 s11 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs11 s11 s12 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs12 s12 s13 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs13 s13 s14 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs14 s14 s15 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs15 s15 s16 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs16 s16 s17 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs17 s17 s18 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs18 s18 s19 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs19 s19 s20 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs20 s20 s21 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs21 s21 s22 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs22 s22 s23 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs23 s23 s24 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs24 s24 s25 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs25 s25 s26 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs26 s26 s27 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs27 s27 s28 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs28 s28 s29 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs29 s29 s30 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs30 s30 s31 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs31 s31 s32 sky130_fd_pr__res_generic_m4 w=0.3 l=187
rs32 s32 far sky130_fd_pr__res_generic_m4 w=0.3 l=187

* wire capacitance, half of each segment at either end
cb1 b1 avss {910f/64*sw_fox_cap}
cb2 b2 avss {910f/32*sw_fox_cap}
cb3 b3 avss {910f/32*sw_fox_cap}
cb4 b4 avss {910f/32*sw_fox_cap}
cb5 b5 avss {910f/32*sw_fox_cap}
cb6 b6 avss {910f/32*sw_fox_cap}
cb7 b7 avss {910f/32*sw_fox_cap}
cb8 b8 avss {910f/32*sw_fox_cap}
cb9 b9 avss {910f/32*sw_fox_cap}
cb10 b10 avss {910f/32*sw_fox_cap}
cb11 b11 avss {910f/32*sw_fox_cap}
cb12 b12 avss {910f/32*sw_fox_cap}
cb13 b13 avss {910f/32*sw_fox_cap}
cb14 b14 avss {910f/32*sw_fox_cap}
cb15 b15 avss {910f/32*sw_fox_cap}
cb16 b16 avss {910f/32*sw_fox_cap}
cb17 b17 avss {910f/32*sw_fox_cap}
cb18 b18 avss {910f/32*sw_fox_cap}
cb19 b19 avss {910f/32*sw_fox_cap}
cb20 b20 avss {910f/32*sw_fox_cap}
cb21 b21 avss {910f/32*sw_fox_cap}
cb22 b22 avss {910f/32*sw_fox_cap}
cb23 b23 avss {910f/32*sw_fox_cap}
cb24 b24 avss {910f/32*sw_fox_cap}
cb25 b25 avss {910f/32*sw_fox_cap}
cb26 b26 avss {910f/32*sw_fox_cap}
cb27 b27 avss {910f/32*sw_fox_cap}
cb28 b28 avss {910f/32*sw_fox_cap}
cb29 b29 avss {910f/32*sw_fox_cap}
cb30 b30 avss {910f/32*sw_fox_cap}
cb31 b31 avss {910f/32*sw_fox_cap}
cb32 b32 avss {910f/32*sw_fox_cap}
cs1 s1 avss {260f/64*sw_fox_cap}
cs2 s2 avss {260f/32*sw_fox_cap}
cs3 s3 avss {260f/32*sw_fox_cap}
cs4 s4 avss {260f/32*sw_fox_cap}
cs5 s5 avss {260f/32*sw_fox_cap}
cs6 s6 avss {260f/32*sw_fox_cap}
cs7 s7 avss {260f/32*sw_fox_cap}
cs8 s8 avss {260f/32*sw_fox_cap}
cs9 s9 avss {260f/32*sw_fox_cap}
cs10 s10 avss {260f/32*sw_fox_cap}
cs11 s11 avss {260f/32*sw_fox_cap}
cs12 s12 avss {260f/32*sw_fox_cap}
cs13 s13 avss {260f/32*sw_fox_cap}
cs14 s14 avss {260f/32*sw_fox_cap}
cs15 s15 avss {260f/32*sw_fox_cap}
cs16 s16 avss {260f/32*sw_fox_cap}
cs17 s17 avss {260f/32*sw_fox_cap}
cs18 s18 avss {260f/32*sw_fox_cap}
cs19 s19 avss {260f/32*sw_fox_cap}
cs20 s20 avss {260f/32*sw_fox_cap}
cs21 s21 avss {260f/32*sw_fox_cap}
cs22 s22 avss {260f/32*sw_fox_cap}
cs23 s23 avss {260f/32*sw_fox_cap}
cs24 s24 avss {260f/32*sw_fox_cap}
cs25 s25 avss {260f/32*sw_fox_cap}
cs26 s26 avss {260f/32*sw_fox_cap}
cs27 s27 avss {260f/32*sw_fox_cap}
cs28 s28 avss {260f/32*sw_fox_cap}
cs29 s29 avss {260f/32*sw_fox_cap}
cs30 s30 avss {260f/32*sw_fox_cap}
cs31 s31 avss {260f/32*sw_fox_cap}
cs32 s32 avss {260f/32*sw_fox_cap}
cfar far avss {(910f+260f)/64*sw_fox_cap}
.ends bus
