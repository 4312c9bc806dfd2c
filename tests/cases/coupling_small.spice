* two subcircuits, of which only column counts
.subckt other hold_ro xsample_ro_g
C1 xsample_ro_g hold_ro 100f
.ends

.subckt column in hold_ro hold_so hold_re hold_se avss
X0 in xsample_ro_g hold_ro avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X1 xsample_ro_top xsample_ro_bot sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X2 xsample_so_top xsample_so_bot xsample_so_g
+ xsample_re_top xsample_re_bot xsample_re_g xsample_se_top xsample_se_bot xsample_se_g bundle
C1 xsample_ro_g hold_ro 1.5f
c2 hold_ro xsample_ro_g 0.5e-15
C3 xsample_se_top hold_so 3e-15
C4 hold_re hold_se 0.25fF
C5 xsample_so_bot avss 9p
C6 xsample_re_bot hold_re 1.2e-15 $ kept
.ends
