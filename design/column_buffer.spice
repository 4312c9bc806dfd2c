.subckt column_buffer inp bus sense en enb s5 s5b s6 s6b s3 s3b nbias avdd avss

xota inp inn out en enb nbias avdd avss ota5t

* local loop
* 12 x 12: 0.3 pF, with rz a zero that damps the dual loop's ringing
xcf out cfz sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrz cfz inn avss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, from the settle sweep

* pre-selection follower, bus and sense switches
xs3 out inn s3 s3b avdd avss tgate_local
xs5 out bus s5 s5b avdd avss tgate_bus
xs6 inn sense s6 s6b avdd avss tgate_sense
.ends column_buffer
