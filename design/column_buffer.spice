.subckt column_buffer inp inn_gate inn bus sense en enb s5 s5b s6 s6b s3 s3b nbias avdd avss

* the ota's inverting gate has its own port, joined to inn one level up, so a probe can open the loop there
xota inp inn_gate out en enb nbias avdd avss ota5t

* local loop
* cf sits across rz, not in series with it. the bus draws no dc current, so out equals far
* once settled and the bridge carries none, whereas a series cap winds up while out clips.
xrz out inn avss sky130_fd_pr__res_high_po w=0.35 l=25 $ 26 kohm against s6 and the sense line, from the settle sweep
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, a 2 ns lead for ff_cold, bottom plate on out to keep it off inn

* pre-selection follower, bus and sense switches
xs3 out inn s3 s3b avdd avss tgate_local
xs5 out bus s5 s5b avdd avss tgate_bus
xs6 inn sense s6 s6b avdd avss tgate_sense
.ends column_buffer
