noise of one cds readout: column 1 in slot b by .noise, weighted and summed by scripts/noise.py

.param idle_first=15 idle_last=16
.include bus_fixture.inc
.include ../design/column.spice

* clamp open, static lines
vclamp_on clamp_on_src 0 0
rclamp_on clamp_on_src clamp_on 100
vclamp_off clamp_off_src 0 {vdd}
rclamp_off clamp_off_src clamp_off 100

* column lines at their slot b levels, 100 ohm drivers
vbusen busen_src 0 {vdd}
rbusen busen_src busen 100
vinprst inprst_src 0 {vdd}
rinprst inprst_src inprst 100
vrdrst rdrst_src 0 0
rrdrst rdrst_src rdrst 100
vrdsig rdsig_src 0 {vdd}
rrdsig rdsig_src rdsig 100
vbank bank_src 0 {vdd}
rbank bank_src bank 100
vbankb bankb_src 0 0
rbankb bankb_src bankb 100

* sampling phases off
vphi phi_src 0 0
vphib phib_src 0 {vdd}
rphi_ro phi_src phi_ro 100
rphib_ro phib_src phib_ro 100
rphi_so phi_src phi_so 100
rphib_so phib_src phib_so 100
rphi_re phi_src phi_re 100
rphib_re phib_src phib_re 100
rphi_se phi_src phi_se 100
rphib_se phib_src phib_se 100

* token chain between edges: clock low, reset released
vtok_clk tok_clk_src 0 0
rtok_clk tok_clk_src tok_clk 50
vtok_in tok_in_src 0 0
rtok_in tok_in_src tok_in 50
vrst rst_src 0 {vlogic}
rrst rst_src rst_n 50

* pga output through 1 kohm
vin pga 0 1.7
rpga pga in 1k

xcol in b1 s1 refn tok_in tok_out tok_clk rst_n busen inprst rdrst rdsig bank bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se nbias avdd avss dvdd column

* a flip-flop has no static state of its own, so 2 kohm holds the slave's inverted output low and the
* token set in every operating point; it carries no current once the token is set
rtoken_hold xcol.xtoken_a_1283_21 avss 2k noisy=0

* hold levels through 1 gohm, a pole near 76 hz, on all four capacitors
* stiffer than the pa leakage and gmin of the open switches, which move a floating hold by tenths of a volt
vlevel level 0 1.7
rlevel_so level xcol.hold_so 1e9 noisy=0
rlevel_ro level xcol.hold_ro 1e9 noisy=0
rlevel_re level xcol.hold_re 1e9 noisy=0
rlevel_se level xcol.hold_se 1e9 noisy=0

* cds_out's level with the clamp open, where only the clamp's leakage would set it
rout_level vclamp cds_out 1e9 noisy=0

* ac inputs, zero at dc: charge into a hold node, and current across the read switch
ihold_so avss xcol.hold_so dc 0 ac 0
ihold_ro avss xcol.hold_ro dc 0 ac 0
iread xcol.inp xcol.hold_so dc 0 ac 0

* transfer probes across fully-on nmos switches whose channel noise the kit can get wrong
* at trim code 32 the level shifters pull b0 to b4 and b5b low
.param probe_ohms=1e9
rprobe_read xcol.hold_so xcol.inp {probe_ohms}
rprobe_trim0 xtrim.b0 avss {probe_ohms}
rprobe_trim1 xtrim.b1 avss {probe_ohms}
rprobe_trim2 xtrim.b2 avss {probe_ohms}
rprobe_trim3 xtrim.b3 avss {probe_ohms}
rprobe_trim4 xtrim.b4 avss {probe_ohms}
rprobe_trim5 xtrim.b5b avss {probe_ohms}

* drives far for the clamp's transfer only. Driven from the signal capacitor instead, H1 came out
* 11 % lower at 10 GHz, where the bus leaves little of the signal at far.
itransfer avss far dc 0 ac 0

* for inp's admittance as its reset opens: a current into inp, held at refn through ginp_level, and a
* current across the reset switch. ginp_level is a conductance of 0 until the admittance runs set it to
* 0.1 uS: a resistor of even 1e18 ohm on inp moved the gain and the groups by 3 ppm, since any nonzero
* entry changes the sparse solver's pivots
iinp avss xcol.inp dc 0 ac 0
iinp_reset refn xcol.inp dc 0 ac 0
ginp_level xcol.inp refn xcol.inp refn 0

.options itl1=500
* without a shunt on every node the op fails its gmin steps and ngspice falls back on a 1 us transient,
* which leaves the 1 gohm holds far from their level; 0.1 pS moves a hold by about 0.2 mV
.options gshunt=1e-13
* ngspice runs no .noise with the KLU solver that the configurations choose: the sparse solver here
.options sparse

.control
set sqrnoise
set filetype=ascii
let supply = @vbusen[dc]

* slot a levels: the reset capacitor read, so the signal capacitor's node stands alone
alter vrdrst dc = $&supply
alter vrdsig dc = 0
alter @ihold_so[acmag] = 1
ac lin 1 1k 1k
let hold_signal_f = imag(1 / v(xcol.hold_so)) / (2 * pi * 1e3)
print hold_signal_f > noise_values.txt

* slot b levels
alter vrdrst dc = 0
alter vrdsig dc = $&supply
alter @ihold_so[acmag] = 0
op
let interval = 198e-9
let sampling_f = @c.xsampler.xcs.c1[capacitance]
let probe_ohms = @rprobe_read[resistance]
let kelvin = @rprobe_read[temp] + 273.15
let token = v(tok_out) / v(dvdd)
let hold = v(xcol.hold_so)
let inp = v(xcol.inp)
let gds_trim0 = @m.xtrim.xls0.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim1 = @m.xtrim.xls1.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim2 = @m.xtrim.xls2.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim3 = @m.xtrim.xls3.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim4 = @m.xtrim.xls4.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_trim5 = @m.xtrim.xls5.xm9.msky130_fd_pr__nfet_g5v0d10v5[gds]

print interval sampling_f probe_ohms >> noise_values.txt
print kelvin >> noise_values.txt
print token hold inp >> noise_values.txt
print gds_trim0 gds_trim1 gds_trim2 gds_trim3 gds_trim4 gds_trim5 >> noise_values.txt

* the reset capacitor's node, open in slot b
alter @ihold_ro[acmag] = 1
ac lin 1 1k 1k
let hold_reset_f = imag(1 / v(xcol.hold_ro)) / (2 * pi * 1e3)
print hold_reset_f >> noise_values.txt

* the read switch's conductance less its probe's, from a current across it
alter @ihold_ro[acmag] = 0
alter @iread[acmag] = 1
ac lin 1 1k 1k
let gds_read = real(1 / (v(xcol.hold_so) - v(xcol.inp))) - 1 / @rprobe_read[resistance]
print gds_read >> noise_values.txt

* gain from a held level on the signal capacitor to cds_out, and the sampling capacitor's share
* a charge q on the open capacitor is a level of q / hold_signal_f, so the level is 1 / (j w hold_signal_f);
* at 10 khz, where the level resistors leave it 4e-5 low
alter @iread[acmag] = 0
alter @ihold_so[acmag] = 1
ac lin 1 10k 10k
let gain = mag(v(cds_out)) * 2 * pi * 1e4 * ac1.hold_signal_f
let divider = mag(v(cds_out) / v(far))
print gain divider >> noise_values.txt

noise v(cds_out) ihold_so dec 20 1k 10g 1
setplot previous
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata noise_spectra.txt all

* clamp open again, in the circuit the noise run set up
* .noise gives each high-voltage fet its own drain and source nodes, each with the shunt, and far sits
* about 2.5 mV lower than in the op before it, so both clamp states are taken here
* the clamp opens 1.3 to 2.3 ns after mid-slot (phase driver at 70 C), and cds_out is sampled at 400 ns
alter @ihold_so[acmag] = 0
op
let far_open = v(far)
let out_open = v(cds_out)
print far_open out_open >> noise_values.txt

* clamp closed: the share of the far end's voltage left across the sampling capacitor
let supply = @vclamp_off[dc]
alter vclamp_on dc = $&supply
alter vclamp_off dc = 0
alter @itransfer[acmag] = 1
op
let far_closed = v(far)
let out_closed = v(cds_out)
print far_closed out_closed >> noise_values.txt

ac dec 20 1k 10g
let transfer = (v(far) - v(cds_out)) / v(far)

* full precision, because 1 - H1 is near 3e-5 at 1 kHz
wrdata clamp_transfer.txt transfer

* inp as its reset switch opens before each read, with the reset and every read switch open and the clamp
* open. Before the signal read (slot b) the bus is on; before the reset read (slot a of the slot before)
* it is off and the buffer follows in its local loop. scripts/noise.py weighs the reset switch's noise
* by this admittance; ginp_level holds inp at its reset level, and its conductance is taken off
alter vclamp_on dc = 0
alter vclamp_off dc = $&supply
alter @itransfer[acmag] = 0
alter @ginp_level[gain] = 1e-7
alter vrdsig dc = 0
alter vinprst dc = 0
alter @iinp[acmag] = 1
op
ac dec 20 1k 10g
let signal = 1 / v(xcol.inp) - @ginp_level[gain]
set signal_run = $curplot
alter vbusen dc = 0
op
ac dec 20 1k 10g
let reset = 1 / v(xcol.inp) - @ginp_level[gain]
let signal = {$signal_run}.signal
wrdata inp_admittance.txt reset signal

* the reset switch closed: its conductance less ginp_level's, from a current across it
alter vinprst dc = $&supply
alter @iinp[acmag] = 0
alter @iinp_reset[acmag] = 1
ac lin 1 1k 1k
let gds_inp_reset = real(1 / (v(xcol.inp) - v(refn))) - @ginp_level[gain]
print gds_inp_reset >> noise_values.txt
.endc
.end
