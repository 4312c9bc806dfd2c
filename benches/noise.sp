noise of one cds readout: column 1 in slot b by .noise, weighted and summed by scripts/noise.py

.param idle_first=15 idle_last=16
.include bus_fixture.inc

* clamp open, static lines
vclamp_on clamp_on_src 0 0
rclamp_on clamp_on_src clamp_on 100
vclamp_off clamp_off_src 0 {vdd}
rclamp_off clamp_off_src clamp_off 100

* static controls, 100 ohm drivers
ven en_src 0 {vdd}
ren en_src en 100
venb enb_src 0 0
renb enb_src enb 100
vbusen busen_src 0 {vdd}
rbusen busen_src busen 100
vbusenb busenb_src 0 0
rbusenb busenb_src busenb 100
vsense sense_src 0 {vdd}
rsense sense_src sense_on 100
vsenseb senseb_src 0 0
rsenseb senseb_src sense_off 100
vlocal local_src 0 0
rlocal local_src local_on 100
vlocalb localb_src 0 {vdd}
rlocalb localb_src local_off 100
vread read_src 0 {vdd}
rread read_src read 100
vreadb readb_src 0 0
rreadb readb_src readb 100

* hold levels through 1 tohm, far below the band
vlevel level 0 1.7
rhold level hold 1e12
rhold_b level hold_b 1e12
rhold_c level hold_c 1e12
rhold_d level hold_d 1e12

* column 1 in slot b: the signal capacitor read, the other banks and the inp reset open
* the signal capacitor's bottom plate carries the ac input
vsignal signal avss dc 0 ac 1
xhold hold signal sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_b hold_b avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_c hold_c avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xhold_d hold_d avss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xread hold inp read readb avdd avss tgate_read
xread_b hold_b inp avss avdd avdd avss tgate_read
xread_c hold_c inp avss avdd avdd avss tgate_read
xread_d hold_d inp avss avdd avdd avss tgate_read
xreset inp refn avss avdd avdd avss tgate_read
cinp inp avss {8f*sw_fox_cap}
xbuffer inp b1 s1 en enb busen busenb sense_on sense_off local_on local_off nbias avdd avss column_buffer

* transfer probes across fully-on nmos switches whose channel noise the kit can get wrong, outside the
* column buffer, whose devices are renamed when it is simulated from its layout
* at trim code 32 the level shifters pull b0 to b4 and b5b low
.param probe_ohms=1e9
rprobe_read hold inp {probe_ohms}
rprobe_trim0 xtrim.b0 avss {probe_ohms}
rprobe_trim1 xtrim.b1 avss {probe_ohms}
rprobe_trim2 xtrim.b2 avss {probe_ohms}
rprobe_trim3 xtrim.b3 avss {probe_ohms}
rprobe_trim4 xtrim.b4 avss {probe_ohms}
rprobe_trim5 xtrim.b5b avss {probe_ohms}

* drives far for the clamp's transfer only. Driven from the signal capacitor instead, H1 came out
* 11 % lower at 10 GHz, where the bus leaves little of the signal at far.
itransfer avss far dc 0 ac 0

* .noise repeats the operating point, which converges only by gmin stepping here
.options itl1=500 noopiter
* ngspice runs no .noise with the KLU solver that the configurations choose: the sparse solver here
.options sparse

.control
set sqrnoise
set filetype=ascii

op
let kelvin = @rprobe_read[temp] + 273.15
let hold_f = @c.xhold.c1[capacitance]
let sampling_f = @c.xsampler.xcs.c1[capacitance]
let probe_ohms = @rprobe_read[resistance]
let gds_read = @m.xread.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim0 = @m.xtrim.xls0.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim1 = @m.xtrim.xls1.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim2 = @m.xtrim.xls2.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim3 = @m.xtrim.xls3.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim4 = @m.xtrim.xls4.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim5 = @m.xtrim.xls5.xm9.msky130_fd_pr__nfet_g5v0d10v5[gds]

* the clamp opens 1.3 to 2.3 ns after mid-slot (phase driver at 70 C), and cds_out is sampled at 400 ns
let interval = 198e-9
let far_open = v(far)
let out_open = v(cds_out)

print interval hold_f sampling_f probe_ohms > noise_values.txt
print kelvin >> noise_values.txt
print far_open out_open >> noise_values.txt
print gds_read >> noise_values.txt
print gds_trim0 gds_trim1 gds_trim2 gds_trim3 gds_trim4 gds_trim5 >> noise_values.txt

* gain from the signal capacitor's bottom plate to cds_out, and the sampling capacitor's share
ac lin 1 1k 1k
let gain = mag(v(cds_out))
let divider = mag(v(cds_out)/v(far))
print gain divider >> noise_values.txt

noise v(cds_out) vsignal dec 20 1k 10g 1
setplot noise1
write noise.raw

* clamp closed: the share of the far end's voltage left across the sampling capacitor
let supply = @vclamp_off[dc]
alter vclamp_on dc = $&supply
alter vclamp_off dc = 0
alter @vsignal[acmag] = 0
alter @itransfer[acmag] = 1
op
let far_closed = v(far)
let out_closed = v(cds_out)
print far_closed out_closed >> noise_values.txt

ac dec 20 1k 10g
let transfer = (v(far) - v(cds_out)) / v(far)

* full precision, because 1 - H1 is near 3e-5 at 1 kHz
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata clamp_transfer.txt transfer
.endc
.end
