Design notes
============

Each design failure met on the way, with its cause and the fix taken. Figures are from the
schematic, from ``signoff sim signoff/dauntless_bus.toml BENCH --corner CORNER`` unless a note says
otherwise.

Sequencer in ngspice
--------------------

Clock counted twice
   With the adc_bridge thresholds at 0.5 and 1.3 V, every rising clock edge passed through the
   unknown state, and Icarus saw two rising edges, so the sequencer ran at twice its rate. Both
   thresholds are now at vlogic/2, so the bridge never outputs an unknown level.

Constant selects in always blocks
   Icarus does not fully support a constant bit select of a packed struct inside ``always_comb``
   and warned on every use. The state is now held in plain variables, and the selects moved to
   continuous assignments.

Sequencer logic
---------------

Line edge in a running line
   Any line edge restarted the line, even in the middle of the reads. The sequencer's lines began
   again at slot 0 while the token flip-flops still held the old token, and the new line's token
   then walked the chain beside it, so two columns drove the bus together. On the earlier
   sequencer the testbench (``seq``) counted 19367 failed checks at 4 columns and 91048 at 128,
   among them two columns selected together in 170 and 3726 half clocks. The sequencer now takes a
   line edge only while it is idle or in the line's last clock. Both counts are then 0, and the
   black and inl phase sources and the 4-column trace at the frame's line times are equal byte
   for byte to those of the earlier sequencer.

Column buffer and bus
---------------------

Settling limited by ringing, not by phase margin
   With Cf alone (0.53 pF, tail 100 uA), settle gave 241 ns at tt with 111 degrees of phase margin.
   The zeros of the dual loop's feedback factor (S6 and the sense line against Cf) became lightly
   damped closed-loop poles, and the far end rang with a period of about 80 ns. The single loop
   (``settle_single``) gave 195 ns, faster than the dual loop. A res_high_po resistor in series
   with Cf adds a zero that damps the ringing. The sweep below is ``settle`` at tt with a
   150 uA tail.

   .. list-table::
      :header-rows: 1

      * - Cf (MIM side, um)
        - Rz (res_high_po 0.35 wide, length um)
        - settle_ns at tt
        - settle_ns at ss_hot
        - pm_deg
      * - 16
        - none (100 uA tail)
        - 241.2
        - 322.6
        - 111.3
      * - 16
        - 24 (100 uA tail)
        - 139.1
        - not run
        - 78.7
      * - 10
        - 48
        - 99.7
        - 189.7
        - 55.7 (51.6 at ff_hot)
      * - 12
        - 40
        - 108.8
        - 184.6
        - 62.4 (57.1 at ff_hot)

   The last row was taken, since the row with Rz of 48 um leaves too little margin at ff_hot. The
   figure moves in steps because the last crossing of the 1 mV band jumps between lobes of the
   ringing.

Slew at ss_hot
   At ss_hot on 3.0 V the output clips near the rails while the series resistor makes the OTA
   drive hard, and Cf winds up over about 40 ns of slewing, so the far end overshoots by 130 to
   180 mV. settle stays at 184.6 ns there in the design run and 186.3 ns in CI, against 160 ns. A wider mirror and a smaller S5 did not
   help. This is the first recorded attempt on the settle row at ss_hot.

Tail headroom at ss_cold
   A 2/2 bias diode with a 20/2 tail left the tail at 0.17 V with a 1.15 V input at ss_cold. The
   diode is now 10/2 and the tail 150/2, which also raises the tail to 150 uA for slewing.

Net and instance names
   Control nets named s5 and s3 shorted to the bus cell's sense taps of the same names. Controls
   now have names of their own.

Settling at ss_hot
------------------

The attempts below were each run with ``signoff sim`` at ss_hot and tt for ``settle`` and at
every corner for ``loop``, on a copy of commit fce6138 that carried the one change, with the
copies in the loop and follower benches and in ``column_load`` changed to match. The figures are
from the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from commit fce6138
     - settle rise / fall at ss_hot (ns)
     - settle rise / fall at tt (ns)
     - pm_deg, worst corner
     - near_peak_margin_v at ss_hot
   * - 0
     - none
     - 183.6 / 172.5
     - 95.6 / 107.5
     - 50.3 at ff_cold
     - -0.069
   * - 1
     - tail 200/2 (200 uA), mirror 80/3
     - 178.9 / 166.1
     - 93.8 / 105.5
     - 48.2 at ff_cold
     - -0.096
   * - 2
     - series Cf 11 x 11 um, Rz 55 um
     - 130.7 / 142.8
     - 107.1 / 114.3
     - 42.5 at ff_cold
     - -0.072
   * - 3
     - S6 at 2/0.5 and 4/0.5 with a 10 um res_high_po (about 10 kohm) in series, Rz 48 um
     - 193.9 / 187.2
     - 108.6 / 122.4
     - 59.5 at ff_cold
     - -0.076
   * - 4
     - Cf removed, Rz 20 um from out to inn
     - 104.4 / 106.8
     - 70.1 / 71.4
     - 63.2 at ff_cold
     - 0.199
   * - 5
     - Rz 25 um from out to inn, Cf 6 x 6 um across it
     - 69.4 / 84.1
     - 51.0 / 76.9
     - 66.9 at ff_cold
     - 0.125

Wind-up of the series Cf
   On the rising edge at ss_hot, out stays within 0.2 V of AVDD from about 425 to 452 ns while
   the far end lags, and Cf charges to about 0.85 V. The far end overshoots to 2.34 V. After the
   loop is linear again, the current that discharges Cf flows through Rz and on through S6 and the
   sense line to the far end, so the far end stays off by that current times the sense path's
   resistance. That error decays with Cf (Rz + Rs), about 20 ns, and it sets the 184 ns rather
   than the edge itself. A larger Cf lengthens the tail (Cf of 16 um gave 249 ns).

Tail current and mirror (attempt 1)
   The edge is not limited by slew, since out is at the rail about 20 ns after the step starts
   with 150 uA. A 200 uA tail with an 80/3 mirror gains 5 ns, costs about 330 uW with two OTAs
   on, and loses 2 degrees at ff_cold.

Cf and Rz in series, retuned (attempt 2)
   Of a sweep of Cf from 9 to 11 um and Rz from 45 to 70 um, the best settle at ss_hot was
   142.8 ns, and every point under 160 ns left 37 to 45 degrees at ff_cold. S6 is 14 to 21 kohm at
   ss_hot and 5.3 to 7.8 kohm at ff_cold over 1.2 to 2.2 V, so the share of the feedback that
   comes from out at high frequency is nearly twice as large at ss_hot. Any Rz fast enough for
   ss_hot is too little damping at ff_cold.

S6 widened with a series resistor (attempt 3)
   With most of the sense path's resistance in res_high_po, the share tracks Rz over the corners
   and the margin at ff_cold rises to 59.5 degrees. The Cf tail stays, so settle does not improve.

Rz alone (attempt 4)
   The bus and the sampler draw no dc current, so out equals far once settled, and a resistor from
   out to inn then carries no current. Without Cf the bridge holds no charge from the edge.
   Rz of 30 um gave 88.0 ns at ss_hot with 53.1 degrees at ff_cold, and 20 um gave 106.8 ns with
   63.2 degrees.

Cf across Rz (attempt 5, taken)
   A 6 x 6 um MIM across a 25 um Rz (76 fF and 26 kohm at tt, a 2 ns time constant) adds lead near
   crossover without storing charge over the edge. Cf of 4, 5 and 7 um with Rz of 30 um gave
   80.7, 85.8 and 92.8 ns with 57.8, 60.2 and 66.6 degrees, and Cf of 10 um gave 133.6 ns. The
   bottom plate is on out, to keep its parasitic off inn. No tail current is added, so power is
   unchanged.

The taken design at every corner is from ``signoff sim signoff/dauntless_bus.toml settle
settle_single loop follower --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on commit b11ad60, from
the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle rise / fall (ns)
     - settle_single (ns)
     - pm_deg
     - tail_vds_min_v
     - a0_min_db
   * - tt
     - 51.0 / 76.9
     - 187.4
     - 82.2
     - 0.187
     - 46.8
   * - ss_cold
     - 65.8 / 77.6
     - 260.7
     - 87.9
     - 0.144
     - 46.4
   * - ss_hot
     - 69.4 / 84.1
     - 314.0
     - 88.8
     - 0.193
     - 44.3
   * - ff_cold
     - 50.7 / 61.1
     - 117.0
     - 66.9
     - 0.192
     - 47.8
   * - ff_hot
     - 56.1 / 66.5
     - 139.5
     - 72.4
     - 0.243
     - 46.1

The single loop takes 2.44 times as long as the dual loop at tt and 3.73 times at ss_hot. The
follower figures are those of commit fce6138, since the OTA did not change, and A0 at ss_hot
stays under the 46 dB budget.

The noise estimate also falls, most likely because at low frequency inn now sees Rz in parallel
with the sense path rather than the sense path alone. On commit b11ad60,
``signoff sim signoff/dauntless_bus.toml noise inl pedestal`` at the five corners gave noise_uv of
289.9 to 291.6 (read_uv 185.3 to 186.6) against 300 uV, and inl_mv of 0.50 to 0.89, from the
schematic. The noise bench holds its own copy of the buffer, which changed with it. The
``frame`` at tt on the same commit gave frame_err_mv 1.74 and power_mw 0.972, and its dark pixels
still read 2.0394, 2.0414 and 2.0381 V, from the schematic. That branch still had the first noise
estimate and the first sequencer. With the estimate of one CDS readout and the buffer extracted
from its layout, the CI run of commit 461241a gives 261.1 uV at tt, 254.3 uV at ss and 270.4 uV at
ff, and the frame 0.87 mV at tt with its dark pixels at +1.03 to +1.24 mV.

Bootstrap switch and sampler
----------------------------

Pedestal from the bottom-plate path
   The first bootstrap switch showed a pedestal of -22 mV mean and 3.4 mV peak to peak. At turn-off
   the gate pull-down dragged the boost capacitor, and the bottom-plate device, still gated by the
   boosted gate, pulled about 1 pC from the input. A phi/phib transmission gate in series with that
   device now opens the input path on the phase edge, and the bottom-plate pull-down is weaker.

No boost at 2.2 V
   With the transmission gate alone, the bottom plate rose before the gate, while the charging PMOS
   still held the top plate at avdd. Keeping the boosted-gate device in series restores the order.

Gate held near 1.9 V
   The weak pull-down let node x stay low, so two PMOS devices held the gate partly on during hold.
   A PMOS from avdd to x, gated by phi, ends it.

Pedestal at the fast corners
   A 4/0.5 switch gave 2.2 mV peak to peak. At 2/0.5 it is 0.82 mV at tt, 1.03 mV at ff_cold and
   0.85 mV at ff_hot, inside the specification's 1.5 mV but over the 0.8 mV budget at ff.

Benches
-------

One fixture for a column on the full bus
   ``settle``, ``settle_single``, ``loop`` and ``noise`` once built their own surroundings, and
   ``settle`` and ``loop`` listed the 127 idle columns one by one. They now include
   ``benches/bus_fixture.inc``, which holds the supplies, bias, references and trim DAC, the bus,
   the sampler with its next stage, and the idle columns folded by ``column_load``, 16 of them on
   the middle tap of each four. ``readout.inc`` (``black`` and ``inl``) stands on the same fixture.
   ``settle`` at tt gave 107.44 ns with 127 separate ``column_load`` instances (a copy of the
   fixture with one instance a column on its tap), 107.52 ns with the loads folded four to a tap
   and 107.51 ns with the 8 folded groups, within 0.1 %. With 8 groups the bench runs in 25 s
   instead of 53 s.

Maximum time step
   ngspice takes the print step as the largest time step, so a 0.5 ns step over the 12.6 us frame
   forced 25,000 points and the frame ran for over 30 minutes. The frame now steps at 2 ns and
   lets the truncation error control refine the edges.

Looser tolerance gave a wrong level
   With reltol at 1e-3 a readout of a 1.7 V signal gave 2.002 V on cds_out instead of 1.586 V, so
   every bench keeps reltol at 1e-4.

Trim in one session
   The black bench first changed the supply with alterparam and a reset, which parses the circuit
   again. It now alters the supply and trim sources in place and sets the temperature with
   ``option temp``, so both reads of one mismatch sample share one parse.

Noise over the limit
   The first ``noise`` bench estimated 313 uV at tt and 70 C against 300 uV. It integrated the read
   path's noise at the far end from 10 kHz to 10 GHz and counted it in both reads, which takes in
   flicker noise that correlated double sampling removes and counts the far node's wideband noise
   twice. The estimate is now that of one CDS readout, described under "CDS noise estimate".

Frame ran twice
   The first frame deck had both a ``.tran`` line and a ``run`` command in its control block.
   ngspice in batch mode ran the transient, then ran it again from the control block, and the
   second run failed because an Icarus simulation can't be restarted. The deck now has no control
   block, and ``scripts/linefit.py`` reads the eight pixels from the measures in the log.

Frame and black bench disagree on the black level
   The first frame read its dark pixels 32 to 47 mV above the 2.000 V target at code 32 (2.0394,
   2.0415 and 2.0380 V at tt), while the black bench read 2.0030 V. The reset capacitor of
   column 2 held 2.0505 V after sampling a 2.1 V dark pixel, against 2.0977 V on its signal
   capacitor. The sequencer ended the reset sample and started the signal sample on the same
   clock edge. The signal switch's turn-on joins its boost capacitor's bottom plate, at 0 V, to the
   input and pulls it down through the PGA's 1 kohm while the reset switch's gate, which falls
   slowly by design, is still high. The black bench left 50 ns between the two and never saw it.
   The signal sample now starts one clock (200 ns) after the reset sample ends (``signal_sample``
   in ``rtl/seq.sv``). In the frame at tt the dark pixels then read 2.0004, 2.0002 and 2.0004 V.

   The black bench no longer has phases of its own. ``scripts/phases.py`` runs the sequencer in
   Icarus (``benches/seq_phases.sv``), turns its outputs into PWL sources and shortens only the
   spans where every line is low, and ``tests/test_phases.py`` checks the sources against a fresh
   run of the sequencer edge by edge. The ``black`` and ``inl`` benches read column 1 through them.

Neighbour's tail moves nbias
   With the sequence fixed, the black bench (column 1, the first column of its line) read
   +3.1 mV at tt while the frame's dark pixels in columns 2 and 127 read +0.2 to +0.4 mV, and the
   frame's worst pixel lay 2.26 mV off its line. Probes in a copy of the frame showed nbias
   falling 47 mV each time a column's tail was switched on at mid-slot, and recovering over about
   300 ns through the 10 uA diode, because the 150/2 tail's gate (about 1 pF by estimate) is
   charged from the 10 pF decoupling. The clamp therefore sampled the reset level with nbias
   28 mV low and the signal level with it 5 mV low, and column 1, whose pre-selection shares its
   slot with no read, saw the disturbance at another point of its slot than the others. nbias is now
   decoupled by 100 pF. In a copy of the frame at tt on the schematic buffer with the series Cf
   and Rz, the worst pixel then lay 0.70 mV off the line and the dark pixels read +1.42, +1.38 and
   +1.24 mV, and the black bench, on the extracted buffer of that time, read +1.72 mV. The
   channel's power at tt was 1.012 mW in that frame run, against 0.975 mW before.

   With the present design (commit 51b163c, the extracted column buffer with Rz and Cf across
   it), ``signoff sim signoff/dauntless_bus.toml frame --corner tt`` reads the dark pixels at
   +1.18, +1.03 and +1.24 mV with the worst pixel 0.89 mV off the line, and
   ``signoff sim signoff/dauntless_bus.toml black --corner tt --samples 0 --at temp=27 --at vdd=3.3``
   reads +1.59 mV untrimmed, within 0.56 mV of every dark pixel of the frame.

CDS noise estimate
------------------

The ``noise`` bench stands on the shared fixture and holds column 1, the whole slice, as in slot
B. The signal capacitor is read through its closed switch, S5 and S6 are closed, S3 is open and
the OTA is on, while the other three banks, the inp reset and the clamp are open. The hold nodes
are set to 1.7 V through 1 Gohm (see "Noise operating point" under "Column slice layout"). An AC
current into the signal capacitor's node stands for the held charge, and ``.noise`` is taken at
cds_out from 1 kHz to 10 GHz with every device's share. After the noise analysis the bench closes the clamp (``vclamp_off`` low,
``vclamp_on`` high), repeats the operating point and runs an AC sweep on the same grid, driven by a
current into far. The transfer H1 = (v(far) - v(cds_out)) / v(far) is the share of the far end's
voltage left across the sampling capacitor while the clamp holds cds_out, and it is written to
``clamp_transfer.txt``. The bench writes the noise plot with ``wrdata`` to
``noise_spectra.txt``, and ``scripts/noise.py`` (the bench's post script) reads it with numpy and
turns the spectra into the estimate as follows, every integral by one routine
(``segment_integrals``):

- The first sample is the far end's voltage filtered by H1 at the clamp's opening, and the second is
  the far end's voltage T later. Each device's output density is therefore weighted by
  ``W(f) = |1 - H1(f) exp(-j 2 pi f T)|^2`` and integrated, with the density and H1 taken as linear
  in frequency between analysis points. W is 4 sin^2(pi f T) where H1 is 1, below the clamp's
  corner, and tends to ``1 + |H1|^2`` above it, where H1 falls to the capacitive floor
  C_out / (Cs + C_out). T is 198 ns, because the phase driver opens the clamp 1.3 to 2.3 ns after
  mid-slot at 70 C and cds_out is sampled at 400 ns.
- The result is referred to the input by G, the gain from the signal capacitor's bottom plate to
  cds_out at 1 kHz. G includes the charge shared with inp and the division between the sampling
  capacitor and the parasitics on cds_out.
- The kT/C terms are two samples of kT on the hold capacitor (the MIM value at the corner), the
  clamp's kT/C on cds_out referred through G, and the inp reset before each read (below). The
  capacitance on cds_out is the sampling capacitor divided by its measured share at cds_out. Each
  term has its own line (``hold_ktc_uv``, ``clamp_ktc_uv``, ``inp_ktc_uv``) above their sum
  (``ktc_uv``).
- A 1 Gohm probe resistor is placed across each fully-on NMOS switch: the read switch, S5, S6, the
  OTA's enable switch and the trim level shifters' pull-downs at code 32. Where the kit's channel
  noise is negative or nan, the probe's own output noise, scaled by the probe resistance over Ron,
  stands in for 4kT/Ron. Ron is 1/gds at the operating point.

The clamp's corner is reported where ``|H1|`` falls through 1/sqrt(2). The script stops without a
figure if ``clamp_transfer.txt`` is missing, garbled, holds a nan or lies on other frequencies than
the noise plot. It also stops if ``|H1 - 1|`` exceeds 0.01 at 1 kHz, which means that the clamp did
not hold cds_out, or if far or cds_out moves by more than 1 mV between the operating points with the
clamp open and closed. In the runs below neither node moved by more than 8 uV.

At every corner the six trim level-shifter pull-downs are negative in the kit and are replaced
(Ron 2.08 to 2.79 kohm). The eight idle tail pull-downs in ``column_load`` are negative as well. They
carry no probe and are taken as zero, because their magnitude is at most 2.1e-8 of the total, and
the script fails if such devices exceed 1e-3. The read switch, S5, S6 and the enable switch are
positive but low, at 0.66 to 0.75 of 4kT/Ron (the enable switch 0.20 to 0.64), and are kept.

The figures below are from ``signoff sim signoff/dauntless_bus.toml noise --corner CORNER`` at
commit 1f04b8c on the schematic, at 70 C as the row requires, for tt, ss_cold, ss_hot, ff_cold and
ff_hot. The cold and hot corners of one process run the same case at 70 C and give the same figures.

.. list-table::
   :header-rows: 1

   * - Group (uV rms, input-referred)
     - tt
     - ss_cold, ss_hot
     - ff_cold, ff_hot
   * - OTA pair
     - 93.9
     - 74.4
     - 111.7
   * - Mirror
     - 32.0
     - 24.4
     - 39.3
   * - Tail and bias
     - 20.9
     - 13.6
     - 27.7
   * - Switches
     - 128.1
     - 126.0
     - 128.4
   * - Resistors (Rz and others)
     - 54.6
     - 52.6
     - 54.9
   * - Bus and sense line
     - 184.0
     - 190.2
     - 178.7
   * - kT/C terms
     - 131.1
     - 122.6
     - 141.1
   * - Gain G
     - 0.823
     - 0.838
     - 0.806
   * - Clamp corner (MHz)
     - 32.5
     - 26.4
     - 40.5
   * - noise_uv
     - 284.08
     - 275.99
     - 293.43

These figures are for the buffer with Cf and Rz in series. The row is met at every corner, with the
least margin at ff (6.6 uV), and the later bridge lowers the figures further (see "Cf across Rz"
above). On the same spectra the
4 sin^2 weighting gives 338.5 uV at tt, 331.4 uV at ss and 346.6 uV at ff. Most of the difference
lies above the clamp's corner, where the far end's noise is now counted once. The read path gives
177 to 199 uV below 100 MHz, 86 to 91 uV from 100 MHz to 1 GHz and 139 to 147 uV above 1 GHz.
The band above 1 GHz is the thermal noise of the last bus and sense segments (``rb32``, ``rs32``
and their neighbours) on the far node's own 80 fF. There H1 is down to 0.11 to 0.13, the share of
the 69 fF on cds_out in the total with the 0.44 to 0.56 pF sampling capacitor. The corners
correspond to about 7.8 to 9.6 kohm of DAC and clamp resistance.

The margin at ff is smaller than the uncertainty in the switches' channel noise. With 4kT/Ron in
place of the kit's low figures for the read switch, S5, S6 and the enable switch, the estimate
becomes 291.4 uV at tt, 282.1 uV at ss and 303.1 uV at ff, which misses the row at ff by 3.1 uV.
The bus and sense line remains the largest group (37 to 48 % of the variance), followed by the
kT/C terms (20 to 23 %) and the switches (19 to 21 %). Of the switches, S6 (the 0.5/0.5 sense
switch, Ron 10 to 25 kohm) gives 106 to 109 uV on its own, because its noise appears at the far
end within the loop's bandwidth. A wider S6 would lower that share at the cost of more junction
capacitance on the sense line.

The estimate takes the far end's spectrum in both samples from the analysis with the clamp open,
although the sampling capacitor loads far through the clamp while it is closed. The bandwidth of
the next stage's input, which samples cds_out, is not included and can only lower the figure. Also
not included are the bootstrap switches' junctions on the hold node. The inp reset's kT/C, listed
here before, is now in the estimate.

inp is reset to REFN before each of the two reads: in slot A of the slot before the read slot, ahead
of the reset read, which closes in that slot's slot B, and again at the start of the read slot's
slot B, ahead of the signal read (``rtl/seq.sv``, lines 103 to 108, and the README's timing table).
In ``build/inl_phases.inc`` the sequencer's inprst_o is high from 3892 to 4092 ns and from 4492 to
4692 ns around rdrst_o, high from 4092 to 4492 ns, and the phase driver cuts the second to a pulse
of 15 ns at tt (10.9 to 26.4 ns after mid-slot in the low_reset run, 15.0 to 35.9 ns at ss_hot). As
the reset switch opens it leaves a charge q on inp, of variance kT C_inp. The read switch then joins
the hold capacitor, whose charge C_hold V_held came from the pixel, and the shared node settles
where both charges stand, so q reads exactly as a held level of q / C_hold. The division
C_hold / (C_hold + C_inp) that shrinks both at inp is in G already, and the pair's bootstrapped gate
capacitance moves where the node settles but not this ratio. Each read therefore adds
kT C_inp / C_hold^2 at the input, over its own hold capacitor (``hold_reset_f`` or
``hold_signal_f``), and the two resets are separate events, so their variances add in the CDS
difference. The kT C_inp / (C_inp + C_hold)^2 of the earlier estimate is the same noise at inp,
15 % less in variance.

C_inp is the capacitance that the reset switch's own noise sees. With the reset and every read
switch open, an AC sweep of the extracted slice gives inp 130 fF from 1 kHz to a few MHz, where the
loop bootstraps the pair's gates, rising to 206 fF at 10 GHz, where gate, junction and wire all
count; the extraction's wire and coupling on inp are 37.5 fF of that, 11.7 fF of it to avss and
5.8 fF to the pair's tail. The switch's band, g / (2 pi C), lies near 250 MHz (3.3 kohm at tt), in
between. The bench therefore writes inp's admittance Y from 1 kHz to 10 GHz in the two states in
which the reset opens, on the bus before the signal read and in the local loop with the bus off
before the reset read (``inp_admittance.txt``), and the switch's conductance g
(``gds_inp_reset``). The switch's noise current reaches the node in the share Y / (g + Y), so the
charge left on inp has a density of ``4 kT g |Y / (g + Y)|^2 / w^2``, and C_inp is its integral over
kT: C itself for a plain capacitor, and at tt 179.2 fF before the reset read and 185.6 fF before
the signal read (``inp_reset_ff``, ``inp_signal_ff``). A voltage-controlled current source of 0 S
(``ginp_level``) holds inp at REFN once these runs set it to 0.1 uS. A resistor of even 1e18 ohm
there moved the gain and every group by 3 ppm through the sparse solver's pivots, and switches_uv
from 97.75 to 97.74. The script stops if inp shows more than half a hold capacitor at 1 kHz, which
means that a read or the reset switch was closed.

``signoff sim signoff/dauntless_bus.toml noise --corner tt --at temp=70`` on the extracted slice
(working tree at 15705f4, runs in ``build/run_helper-a``) gave 259.19 uV with the bench and script
of 15705f4 (``noise_before``) and 259.94 uV with the term (``noise_after``). The bench and script of
15705f4, rerun on the new run's own assembled deck, give 259.19 uV again and the same weighted
spectrum to the byte, so every other figure is unchanged and the term adds in quadrature:

.. list-table::
   :header-rows: 1

   * - Figure at tt, 70 C (uV rms, input-referred)
     - before
     - after
   * - OTA pair, mirror, tail and bias
     - 73.68, 24.95, 20.73
     - 73.68, 24.95, 20.73
   * - Switches, resistors, bus and sense line, other
     - 97.75, 47.77, 178.89, 0.52
     - 97.75, 47.77, 178.89, 0.52
   * - kT/C: hold samples, clamp, inp reset
     - 129.84 for the first two together, none
     - 67.16, 111.12, 19.79
   * - kT/C terms (ktc_uv)
     - 129.84
     - 131.34
   * - read_uv
     - 224.32
     - 224.32
   * - noise_uv
     - 259.19
     - 259.94

At 70 C over the five corners (``build/run_helper-a/noise_corners``) the term is 17.42 uV at ss,
19.79 uV at tt and 22.60 uV at ff (C_inp 174 to 189 fF), 0.5 to 0.7 % of the variance, and
noise_uv is 253.53, 259.94 and 268.59 uV; the cold and hot corners of a process give the same
figures.

Model and trim
--------------

Switch lines named like sense taps
   The model's first read block gave a follower gain of 0.22 and far-end levels that barely moved.
   The decode's outputs for S5 and S3 had been called ``s5`` and ``s3`` at the top level, where
   the fixture's sense line already has taps of those names, so the bus and local switches were
   tied to the sense line. The block's own nodes are now ``bus_on`` and ``local_on``.

Clamp step from a stiff far end
   The sampler was first a block of its own, its far end driven by a source through 1 kohm. Its
   clamp left a step of 0.68 mV at tt, where the channel leaves 1.45 to 1.75 mV, so the model read
   every pixel about 1 mV low (model_err_mv 1.04). The clamp opens while the bus, driven by the
   loop, still answers the clamp's own kick and the slot-b read edges. The sampler's gain and
   step are now fitted from the far end and cds_out of the read block, where the real loop drives
   the bus, and the step has a term in the reset level at the far end. At tt the worst pixel then
   differed by 0.147 mV.

Step response with an overshoot
   A sum of two real exponentials fitted the far end's step response with weights of +797 and
   -234 and time constants of 3.6 and 4.1 ns, and gave 54 ns where the settle bench gives 79 ns.
   The dual loop overshoots by 1.4 % on the rising edge and rings at about 20 MHz, and the
   falling edge slews first. Each edge is now fitted on its own with a damped pair and a real
   tail, weighted by the error's envelope so that the zero crossings carry no weight. The fitted
   responses settle in 79.50 and 90.80 ns at ss_hot, against 90.81 ns from the same run's settle
   deck for the worse edge.

Dark pixel at a low reset level
   The read block first held dark pixels at 1.7 and 1.2 V reset levels to fix the slopes of the
   slot-b offset and the clamp step. At ss_hot the dark pixel at 1.2 V read -0.85 mV against
   +1.13 mV at 2.2 V and +1.80 mV at 1.7 V, and its far end moved by 0.96 mV between the clamp's
   opening and ovalid's fall. A straight line through the three could not follow it, and the
   model missed the dark pixel of the nine-level check by 0.52 mV at ss_hot (0.64 mV worst at
   ff_cold). The read block now holds pixels from 2.2 V to 1.2, 1.45, 1.7 and 2.2 V and one dark
   pixel at 1.7 V, within the reset levels that the frame and black benches use. The model's
   reset-level terms are therefore fitted over 1.7 to 2.2 V only. The low_reset bench later read
   the same on the extracted slice through the product's sequence and traced it to the slot B inp
   reset (see "Black level at low reset levels").

Tolerance of the nine-level read
   With ``trtol`` at 15 the model's column check moved five of its nine pixels by 0.6 mV at tt
   (1.176367 against 1.175760 V at 1.2 V) and ran no faster, 5.2 minutes alone. It runs at the
   default of 7, as the inl bench does.

Trim in the model
   The black bench chose its code in ngspice's control language. The production trim is now a
   Python binary search (``trim/search.py``) and runs on the model seeded by the untrimmed read.
   ngspice runs in pipe mode, so the untrimmed read, the search and the trimmed read still share
   one session and one mismatch sample. At tt and 70 C, without mismatch, ``signoff sim`` of the
   black bench read +1.606 mV untrimmed, chose code 30 and read -0.370 mV trimmed. The earlier
   rule, 32 minus the rounded error in mV, gives the same code for that read (computed, not
   run). In the CI run of 4145a5b every one of the 90 black points and its figures equal those of
   the run of 461241a, which used that rule.

One trim a part
   Each of the 90 black points once read its part's untrimmed level at 27 C and 3.3 V and ran the
   search again, and every mismatch sample gave the same result in all nine of its points (the CI
   run of 93ebb4f: 1.5140 mV for sample 1 at all nine conditions). From a6915d0 to 15705f4 the
   first point of a sample kept its read and code in the bench's folder of the sign-off run
   (``part_<key>.json``), and the sample's other points took them from there. That made a point's
   figure depend on which run read the part first, and broke the rule that benches share no
   results and write no cache, so it is gone again (design review W2). Every black run reads its
   own sample untrimmed at 27 C and 3.3 V, runs the production search on the model, applies the
   code and reads at its own temperature and supply, all in its one ngspice session. The read
   sets the temperature with ``option temp`` and alters the two supplies that the deck's ``vdd``
   parameter reaches, so it does not depend on the run's own point. ``signoff sim
   signoff/dauntless_bus.toml black --corner tt --samples 2 --at temp=70 --at vdd=3.0`` on the
   working tree of 2026-12-25 read samples 1 and 2 at +1.6730 and +1.6390 mV untrimmed and chose
   code 30 for both, as the CI run of 15705f4 did from its kept records, and read -0.3100 and
   -0.3690 mV trimmed. ``.ci/run`` runs ``python3 -m trim.population build/signoff/dauntless_bus
   --codes`` after the sign-off, which fails unless every point of a sample printed the same code,
   and ``tests/test_black.py`` (OwnTrim) checks the bench's own sequence on a stand-in part whose
   level moves with temperature and supply.

KLU for the long benches
   Run alone with ``rusage``, the frame at tt spent 182 of its 608 s factoring a matrix of 10,781
   equations with ngspice's default sparse solver; the model's column check spent 163 of its
   546 s (run beside three others) in factor and solve. Both configurations now pass ``klu`` with
   ``reltol=1e-4`` in their spice options, so every bench uses the KLU solver. Measured on
   2026-12-24 on copies of the run decks at tt, each beside one other run: the frame took 437 s
   against 633 s and its eight pixels moved by 5 uV or less; the model's column check spent 58 s
   in factor and solve instead of 163 s and its nine pixels moved by 7 uV or less; the inl deck
   took 456 s against 577 s with y1 and y11 within 1 uV; a black read took 35.8 s against 39.4 s
   and moved by 4 uV. ``signoff sim`` of inl at tt with KLU gave 0.7349 mV against 0.7376 mV in
   the CI run of 93ebb4f.

Black at the default tolerance
   After the change to KLU the CI run of a6915d0 read sample 6 untrimmed 0.231 mV higher than the
   run of 93ebb4f, and sample 5 0.155 mV higher, while every other bench moved by 0.016 mV or
   less. The ten untrimmed reads at 27 C and 3.3 V, run alone from the run's headers on
   2026-12-24, gave (mV above 2.000 V, trtol 7 with KLU / 10 with KLU / 10 with the sparse solver
   / 15 with KLU): 1.542/1.531/1.532/1.514, 1.516/1.516/1.512/1.219, 1.758/1.730/1.729/1.749,
   1.650/1.641/1.640/1.672, 1.581/1.565/1.565/1.574, 1.891/1.894/1.894/1.928,
   1.614/1.590/1.590/1.304, 1.510/1.495/1.495/1.508, 1.731/1.719/1.719/1.487 and
   1.555/1.562/1.562/1.555 for samples 1 to 10. At 15 a read lands up to 0.31 mV off, and on which
   sample depends on details as small as the solver or the temperature the session started at;
   at 7 and 10 the reads agree to 28 uV. The earlier check of 15 was made at tt without
   mismatch, where it moved a read by 0.016 mV. The black bench now runs at the default of 7,
   which with KLU took 50 s a read against 44 to 48 s at 15 (six reads side by side).

Column buffer settle at the default tolerance
   The column buffer's configuration set no spice options, so its settle bench ran at ngspice's
   default reltol of 1e-3 while the channel's ran at 1e-4; the two printed settle_ns within
   0.005 ns of each other in the CI run of 93ebb4f (79.3600 against 79.3599 ns at tt). It now
   sets ``reltol=1e-4 klu`` as the channel does; ``signoff sim`` at tt gave 79.3599 ns.

Records of the model and trim
-----------------------------

Full search on transistors
   ``make trim-search`` at tt, 27 C and 3.3 V, without mismatch, with the black bench and search of
   commit 25c574f, read
   2.001606 V at code 32, then 1.985773 (code 16), 1.993327 (24), 1.997646 (28), 1.999622 (30) and
   2.000613 V (31), and ended on code 30 with the part 0.378 mV below the target. The search on
   the model, seeded by the same untrimmed read, also gives code 30. The codes step by 0.990 mV
   between 16 and 32.

Transfer curve
   ``make model-transfer`` on the outputs of the run of commit 4145a5b computes cds_out at 1001
   signal levels from 1.2 to 2.2 V (reset 2.2 V, code 32) with each corner's fitted model. The
   best-fit INL is 0.664 mV at tt, 0.743 at ss_cold, 0.710 at ss_hot, 0.541 at ff_cold and 0.411 mV
   at ff_hot, against 0.74 to 0.87 mV from the inl bench's eleven levels on transistors; the
   model's black level at code 32 is +1.07 to +2.00 mV.

Trim yield
   ``make trim-yield`` on the same outputs draws 100,000 parts (seed 1) from the black bench's ten
   samples: an untrimmed offset of +1.500 mV mean and 0.177 mV deviation, and at each temperature
   and supply a drift from 27 C and 3.3 V of -0.06 to +0.18 mV mean and 0.15 to 0.23 mV deviation,
   drawn independently. Every part trims to within 2.5 mV at all nine conditions, 99.997 % within
   1.5 mV, the worst part is 1.641 mV off, and none lies outside the code's range. Ten samples set
   that spread, so the tails of the population are an extrapolation.

Transfer curve and trim yield, run of 14deb63
   On the outputs of the CI run of 14deb63 (KLU, black at a tolerance of 7), ``make
   model-transfer`` gives a best-fit INL of 0.658 mV at tt, 0.747 at ss_cold, 0.712 at ss_hot,
   0.543 at ff_cold and 0.410 mV at ff_hot, with the model's black level at code 32 from +1.09 to
   +2.00 mV. ``make trim-yield`` draws its 100,000 parts (seed 1) from an untrimmed offset of
   +1.635 mV mean and 0.122 mV deviation and drifts of -0.021 to +0.166 mV mean and 0.012 to
   0.026 mV deviation: every part trims to within 1.5 mV at all nine conditions, the worst part
   is 0.711 mV off, and none lies outside the code's range. The drifts' deviations are about a
   tenth of those drawn from the run of 4145a5b, whose black reads at a tolerance of 15 carried up
   to 0.31 mV of numerical error (design review V9).

Column slice layout
-------------------

The slice is 50.0 um wide and 325.7 um high, drawn by ``layout/column.tcl`` from three parts that
``make layout`` draws first: the column buffer (``column_buffer.tcl``, placed upside down at the
bottom, 87.9 um), the logic band (``column_logic.tcl``, 29.9 um) and the sampler
(``column_sampler.tcl``, 188.5 um). From the bottom edge up it holds the bus and sense tracks on
metal 4, the buffer, the logic band with the three rows of 3.3 V gates (decode, line receivers,
level shifter) and the token flip-flop with its tap cell, ten metal 3 tracks that carry the read
controls up to the sampler, then the read switches and the inp reset, the four hold capacitors,
an avss shield, the four bootstraps, the eight sampling-phase tracks, an avss track, the input
rail and the boost capacitors in two rows. The input enters at the top edge.

Each hold capacitor is four 10.6 x 22.93 um MIM units in one stack, a quarter of the pitch wide,
so the units of one capacitor stay together and no two capacitors interleave. The bottom plates
share one avss sheet, and an avss strip on metal 4 beside each stack shields its top plate from
the next one. ``column.spice`` repeats the sixteen units as separate instances, so LVS compares
unit by unit.

The column lines cross the slice on metal 4 over the logic band as eight tracks, busen, inprst,
rdrst and rdsig each as _o and _e. ``column_odd`` and ``column_even`` place the slice and differ
only in the four via stacks that tap their own set. ``column_array`` abuts odd, even, odd and
even, with a schematic (``design/column_array.spice``) wired as ``channel.spice`` wires the
columns, so a via on the wrong track fails its LVS.

DVSS and AVSS are one net in the slice. The flip-flop's ground is avss in ``column.spice``, the
kit's tap cell ``sky130_fd_sc_hd__tapvpwrvgnd_1`` stands beside it on dvdd and avss, and nothing in
the slice is marked apart with 81/53, so LVS and the extracted netlist agree with one substrate.

``python3 scripts/coupling.py NETLIST`` prints the extracted coupling into each hold node. On the
column netlist extracted in the CI run of commit 4335200
(``build/signoff/dauntless_bus/netlists/column.spice``), each boosted gate
couples 0.092 fF into its own hold node and nothing into the others, the boost capacitors' plates
couple less than 0.001 fF, and no hold node couples to another above 0.001 fF. The pedestal
budget of design review W8 is spent at about 0.94 fF.

Every bench names the extracted nets by their flat names. Magic flattens the slice, so the
buffer's output inside it is ``xcol1.xbuffer_out``, while a slice simulated from its schematic
around the extracted buffer (the column buffer's own configuration) has ``xcol1.xbuffer.out``.
``benches/settle.sp`` and ``benches/settle_buffer.sp`` differ only in those two names. The
assembled netlist of the CI run of commit 4335200,
``build/signoff/dauntless_bus/spec/settle/tt/cells.spice``, was read: it begins with ``column``
headed "extracted by Magic", and the frame's (``spec/frame/tt/cells.spice``) with ``column_odd``
and ``column_even``. The deck's own includes of the schematics follow, and ngspice keeps the first
definition of a subcircuit and ignores the later ones.

The slice's extraction includes the capacitance of its own 50 um of bus and sense track (the
extraction takes capacitance only), and the bus fixture models the whole bus as well, so that
piece is counted twice in every figure on the slice. It is 1/128 of the bus, about 7 fF of the
bus's 910 fF.

The inp wire runs from the read switches down to the buffer across the logic band, and every line
that runs along the channel crosses it, since the floorplan puts the logic between the two. Over
the band, where the eight column lines cross on metal 4, inp drops to metal 2 under a 2 um wide
avss plate on metal 3, tied to the flip-flop's ground rail, with an avss guard on metal 2 on
either side. On the extraction of ``column_odd`` (``signoff extract signoff/column.toml
column_odd``) the column lines then couple at most 0.028 fF into inp (rdsig_e, and 0.010 fF from
busen_o, nothing above 0.001 fF from the others), against 0.074 to 0.103 fF when inp crossed them
on metal 3. Four lines still cross unshielded: tok_clk and rst_n run on metal 1 under inp's
metal 2 (0.046 and 0.056 fF), and bank and bankb on metal 3 under inp's metal 4 beside the buffer
(0.066 and 0.079 fF). They stand on ``signoff/pending`` as inp_crossing. Of them only tok_clk
moves between a reset read and its signal read, falling at 300 ns, after the inp reset, which puts
about 0.05 fF x 1.8 V on the 2.2 pF of the hold node and inp, some 40 uV, the same in every column
and removed by the black-level trim. This estimate was not simulated.

Input rail beside phib_se
   The input rail ran 48 um beside the phib_se track at the least metal 2 spacing, with 4.5 fF
   between them against 0.93 to 1.01 fF for the other phase tracks. phib_se rises while the se
   sample's switch is still closing and kicked the input by about 6 mV through the 1 kohm source.
   The se samples then sat 1.5 to 1.8 mV above those of the other banks: ``pedestal`` gave
   1.97 mV peak to peak at tt against 1.5 mV, and ``model`` 1.419 mV against 0.5 mV, since its
   sample block fits the odd bank alone. With that one capacitor set to 1 fF in a copy of the
   extracted netlist the pedestal fell to 0.31 mV. An avss track now runs between phib_se and the
   input rail, strapped on metal 3 to the avss rail under the phase tracks in each of the four
   columns. Moving the rail up one pitch with the boost capacitors in place failed DRC (met3.2 and
   capm.11 at the input's via under the lower boost row), so both boost rows moved up 0.8 um. The
   coupling is now 1.03 fF, and at tt ``pedestal`` gave 0.29 mV and ``model`` 0.234 mV in the
   CI run of commit 30bcdcb.

inp's shield beside the read controls
   The first shielded crossing put inp's metal 2 1.1 um from the metal 2 column that carries rrob
   up through the logic band, and the extraction gave 0.72 fF between them, from 0.35 fF. rrob
   rises as the reset read opens, at the clamp's opening, so the odd bank's reset level moved: in
   the CI run of commit 7ee5eda the model's slot-b offset went from +0.07 to +0.55 mV at tt, the
   column check's errors alternated by bank, and model_agreement read 0.569 mV at ff_cold against
   0.5 mV. Avss guards on metal 2 on both sides of inp, joined to the plate above, bring rrob back
   to 0.35 fF and rso to 0.24 fF.

A second GDS write drops a marker
   Writing the slice's variants and the array from one Magic session lost the poly resistor
   marker (86/20) in every GDS after the first. ``layout/gds.tcl`` writes one GDS a session.

Settle bench too costly
   The first two-column settle bench ran 4.2 us of two lines at the print step's largest step of
   0.1 ns and took 18.9 minutes of processor time at tt. It now runs 3.0 us, with the idle span
   between the lines cut to the sequencer's shortest, and a largest step of 0.5 ns. At tt
   ``settle`` took 3 minutes 15 s against about 10 minutes at 0.1 ns, and ``settle_single`` 68 s.
   The largest step is now 1 ns (see "CI time"). The figures at 0.1 and 0.5 ns, from copies of
   the run decks of ``signoff sim --corner tt``:

   .. list-table::
      :header-rows: 1

      * - Edge (ns)
        - 0.1 ns step
        - 0.5 ns step
      * - slot B fall
        - 105.288
        - 105.325
      * - slot B rise
        - 97.568
        - 97.480
      * - hand-over rise
        - 64.911
        - 64.901
      * - hand-over fall
        - 78.336
        - 78.349
      * - line start, falling
        - 72.560
        - 72.579
      * - single loop, rise
        - 194.221
        - 194.199
      * - single loop, fall
        - 185.000
        - 185.227

Single loop in the two-column bench
   The product has no single-loop mode. ``settle_single`` opens the far end of column 1's sense
   line with 1 Tohm in place of 1 mohm and drives its S3 lines (the slice's nets s3 and s3b) through
   100 ohm from outside, so S3 stays closed while S5 and S6 follow the decode.

Noise operating point
   On the extracted slice the noise bench's ``.noise`` analysis failed its operating point and
   fell back on a transient start, which left hold_so and inp near 0.14 V with the input pair off.
   The hold nodes had been held through 10 Gohm, weaker than the leakage and gmin on them, and two
   of them had no level at all. All four are now held through 1 Gohm with noisy=0, cds_out through
   1 Gohm to vclamp, the flip-flop's slave through 2 kohm in place of a nodeset (a flip-flop has no
   static state of its own), and ``gshunt=1e-13`` lets the gmin
   steps finish. ``scripts/noise.py`` now fails a run whose token is not set, whose hold_so and inp
   differ by more than 1 mV, or whose ``.noise`` gain differs from the AC gain by more than 1 %.
   The hold capacitances come from the run (2.109 and 2.092 pF, with their parasitics, from
   ``signoff sim signoff/dauntless_bus.toml noise --corner tt`` on the tree that was committed as
   3c5e070).

Slot B reads are the slowest edges
   In the CI run of commit 4335200, at ss_hot, the two-column bench gives 145.2 ns for the
   slot B read of a signal 1.0 V above its reset and 131.9 ns for one 1.0 V below it, while the
   hand-overs take 95.1 ns (rising) and 94.0 ns (falling), and the second line's first read, from
   the level that column 2 left on the bus, 88.4 ns. The waveforms come from a copy of the ss_hot
   run deck of ``signoff sim signoff/dauntless_bus.toml settle --corner ss_hot`` on the tree that
   was committed as 3c5e070, with the phase lines, inp and the read controls saved. In slot B the
   reset read opens 7 to 10 ns after the sequencer's edge, the inp reset holds inp at REFN for
   about 20 ns, and the signal read closes about 46 ns after the edge, so the far end starts its
   last step late. It then carries a tail of about 4 mV that decays over some 100 ns. The
   specification's 160 ns is met, and the stretch of 120 ns is not. signoff prints a stretch row
   and gates nothing on it, so the miss stands on ``signoff/pending`` under the project's own key
   settle_stretch_ss_hot; no attempt to meet it is recorded yet. The slot B read above its reset
   drives cds_out to about 2.8 V at a 3.0 V supply, outside the range that a pixel whose signal
   lies below its reset uses, and it is kept in the bench as the rising slot B edge.
   The earlier single-column bench held the clamp closed and gave 79.4 ns at tt and 90.8 ns at
   ss_hot on the extracted buffer.

Black level at low reset levels
-------------------------------

``make low-reset-black`` reads column 1 of the extracted slice through the product's phase
sequence, the phase driver and the full bus into the sampler (``benches/low_reset.sp`` on
``benches/readout.inc``), a dark pixel (signal equal to reset) a line, at reset levels of 2.2, 1.2,
1.7, 2.2, 1.7, 1.2 and 2.2 V. ``build/low_reset_phases.inc`` comes from ``scripts/phases.py``, as
the inl bench's include does. A line leaves its level on the bus, on inp and in cds_out, and a
bank's hold capacitors keep the level of two lines before until they sample again, so the order
gives each level two different histories: 1.7 V follows 1.2 and 2.2 V, 1.2 V follows 2.2 and 1.7 V,
and 2.2 V follows 1.7 and 1.2 V. The first pixel is read after the sequencer's reset, with no read
before it, and is printed but left out of the figures. The bench prints each pixel's cds_out at
ovalid's fall and its black level against 2.000 V, and over pixels 2 to 7 the spread, the
least-squares slope, the line's level at 2.2 V (the offset that a slope leaves out) and its largest
residual; it writes the waveforms of far, inp, the four hold nodes, the buffer's output, cds_out and
the phase lines (``low_reset_waves.txt``). It has no row, so CI leaves it out (design review V8).
The run of 2026-12-25 on the working tree at 15705f4 (``build/low_reset``), tt (27 C, 3.3 V) and
ss_hot (70 C, 3.0 V) side by side, took 2 min 49 s (5 min 26 s of processor time):

.. list-table::
   :header-rows: 1

   * - Dark pixel (mV against 2.000 V)
     - tt
     - ss_hot
   * - 1: 2.2 V, first after the reset
     - 1.609
     - 1.269
   * - 2, 6: 1.2 V
     - 2.355, 2.347
     - -0.542, -0.538
   * - 3, 5: 1.7 V
     - 1.783, 1.782
     - 1.934, 1.935
   * - 4, 7: 2.2 V
     - 1.666, 1.612
     - 1.289, 1.264
   * - spread_mv
     - 0.743
     - 2.477
   * - slope_mv_per_v, fit_2v2_mv, residual_mv
     - -0.712, 1.568, 0.142
     - +1.817, 1.799, 1.045

A second run, on the working tree of half an hour later
(``build/run_helper-a/low_reset_check``), gave the same figures at ss_hot and moved the tt pixels
by up to 0.025 mV (spread 0.765 mV, -0.73 mV/V).
The two reads of a level agree within 0.07 mV at tt and 0.03 mV at ss_hot whatever came before,
so nothing is carried from the previous line. At tt the spread is under 1 mV, -0.71 mV/V. At
ss_hot it is 2.48 mV and no line: the 1.2 V pixel reads 1.82 mV below the 2.2 V one and 2.48 mV
below the 1.7 V one, as the model's read block showed (-0.85, +1.80 and +1.13 mV, "Dark pixel at a
low reset level" under "Model and trim"). Over 1.7 to 2.2 V the black level falls by 0.29 mV/V at
tt and 1.32 mV/V at ss_hot.

From the waveforms each pixel splits into the clamp's step (cds_out 3.5 ns after the clamp
opens), the far end's change over slot B times the sampler's 0.88, and what cds_out loses besides;
the far end's change splits into the held levels' difference (the two bootstrapped samples'
pedestals), inp's difference between the two reads less that, and the buffer's offset change. Each
level against the 2.2 V pixels, in mV at cds_out:

.. list-table::
   :header-rows: 1

   * - Part
     - 1.2 V, tt
     - 1.7 V, tt
     - 1.2 V, ss_hot
     - 1.7 V, ss_hot
   * - black level
     - +0.71
     - +0.14
     - -1.82
     - +0.66
   * - cds_out's loss through the clamp's junctions
     - -0.60
     - 0.00
     - -3.04
     - +0.01
   * - inp, signal read against reset read
     - +1.61
     - +0.38
     - +1.47
     - +0.82
   * - held levels (pedestals)
     - -0.29
     - -0.22
     - -0.25
     - -0.18
   * - buffer's offset, clamp's step
     - -0.01
     - -0.01
     - +0.01
     - +0.02

Two causes depend on the reset level, and both come from the slot-B inp reset, which takes inp, and
through the buffer the bus, from the reset level up to REFN (1.968 V) and back:

- cds_out loses charge through the clamp's junctions. The clamp is open by then, so cds_out
  follows the far end up by 0.88 (REFN - Vrst): at a 1.2 V reset it reaches 2.64 V at ss_hot and
  2.70 V at tt. The clamp PMOS's drain and its dummy's diffusions on cds_out sit in an n-well on
  vclamp (2.0 V, design review R2), so they are forward biased by up to 0.7 V. A DC sweep of the
  cds cell gives 78 nA at 2.6 V and 0.93 uA at 2.7 V at ss_hot and 70 C (3.5 nA and 59 nA at tt,
  27 C). At 1.7 V cds_out peaks at 2.23 to 2.25 V, and a 2.2 V reset moves it down. A scratch copy
  of the ss_hot run with both wells on avdd (``well_avdd`` in
  ``build/run_helper-a/low_reset_analysis``, not in the design) lost nothing (+0.02 mV at 1.2 V),
  and its 1.2 V pixel read 1.23 mV above the 2.2 V one.
- The slot-B inp reset opens before the loop has settled. The pulse (15.5 ns at tt, 20.9 ns at
  ss_hot) ends while the buffer still slews the bus up toward REFN with its pair unbalanced; as the
  loop settles after the signal read closes, the pair's gate charge returns to its settled value on
  inp and the hold capacitor, the more so the larger the swing. The reset before the reset read
  lasts about 100 ns in the local loop and opens settled. A scratch run with a pulse four times as
  long (``x40`` of the phase driver at rl=1800, ``long_reset``) cut this part at 1.2 V from +1.47 to
  +0.24 mV, but left the signal read unsettled at ovalid's fall and cds_out longer above vclamp
  (-24 mV).

The pedestals' difference, about +0.25 mV/V at cds_out, is the bootstrapped sampler's (W8), and
the clamp's step (2.1 to 2.3 mV) and the buffer's offset change between slot A and slot B (-0.3 mV
at tt, -0.5 mV at ss_hot) do not depend on the level.

The spread at ss_hot is over 1 mV and the circuit is not changed here. The mend proposed is to
keep the bus off the slot-B inp reset: open S5 and S6 and close S3 while the reset pulse is on, so
that the buffer goes to REFN and back in its local loop, as before the reset read, while the bus
holds the reset level. In the decode, S5 and S6 would open and S3 close on the inp reset line
(s5 = tok busen inprst', s3 = tok (busen' + inprst)), and ip would wait for S5 to open as it waits
for the read switches. cds_out then stays within the signal step of vclamp, and both resets open
with the buffer settled. Scratch runs that held the phase driver's busen low from 5 to 29 ns (tt)
and 8 to 39 ns (ss_hot) after each mid-slot (``bus_held_tt``, ``bus_held_ss_hot``) gave spreads of 0.131 and 0.072 mV, slopes of +0.01 and -0.02 mV/V and black levels of 1.65 to
1.78 and 1.47 to 1.54 mV; cds_out peaked at 2.13 V. Settle, inl, black and the frame would have to
be rerun, since S5 and S6 then open and close twice more a read at the reset level. The other
mends each take one cause: the clamp's wells on avdd bring back the body effect that R2 took out
(the step fell from 2.1 to 1.0 mV in the scratch run and would follow AVDD), and a longer pulse
costs the signal read its settling at ss_hot.

Run times
---------

The first channel's CI took 2153 s and 2667 s. One frame ran for 15 to 20 minutes a corner, each
inl corner about 8 minutes in eleven parses, and the 90 black points about 75 s each. These
changes brought it down, with no row dropped or loosened:

* The frame lets XSPICE use a time-step tolerance (``xtrtol``) of 15 instead of the 1 that it
  forces, takes no step over 20 ns, and saves only the nodes it measures.
* The idle columns fold into 8 groups of 16 instead of 32 of 4. settle ran in 25 s instead of
  53 s at tt.
* inl reads its eleven levels in one transient, one line each, instead of eleven parses.
* black ran at a tolerance (``trtol``) of 15 (back at 7 since the change to KLU: see "Black at
  the default tolerance").

The tolerance of 15 was checked against the analog default of 7 at tt on the same netlist. The
frame's eight pixels moved by 0.02 mV or less (worst pixel off the line 0.867 mV against
0.886 mV) and the black bench's reads by 0.016 mV or less at 27 C, 3.3 V and at 70 C, 3.0 V, while
the frame ran in 455 s, on a machine busy with other runs, where it had taken 600 to 780 s at 7.
inl stays at 7: at 15 its pixels read late in its
twelve-line transient moved by up to 0.6 mV and the figure went from 0.74 to 1.30 mV, while a
tolerance of 3 gave 0.744 mV against 0.738 mV at 7.

In the ``signoff run`` of ``bash .ci/run`` on a clean clone of commit 461241a, with all 8 cores
busy, a frame took 582 s a corner, an inl corner 405 s, a black point 82 s, and the whole run
1780 s, against 2270 s for commit fbd8b90, whose frame and black ran at 7 and whose two
configurations ran one after the other. By bench, the
run spent 122 minutes of processor time on black, 49 on frame, 34 on inl and 7 on the rest, so
the 30-minute aim is met with about 20 s to spare. inl starts last of the long benches, in the
specification's row order, and sets the run's tail.

The run of commit 4145a5b, which added the model, the sequencer's testbench and its flow, took
2503 s, over the 30-minute aim. Its run folders give, per bench, about 136 minutes of wall time
for the 90 black points (82 to 95 s each), 58 for the frame, 52 for inl (600 to 627 s a corner,
against 405 s before), 38 for the model (352 to 526 s a corner, each with two ngspice processes),
5 for settle and 2 for the flow. The model's column check and its blocks add about 50
processor-minutes, and with two processes in each of its jobs the machine ran more simulations
than it has cores, so every long bench ran 10 to 50 % slower than in the run of 461241a. inl and
the model start about 25 minutes into the run, in the specification's row order, and set its
tail. Nothing was cut to win the time back in this change; the candidates are the model's read
block (about 110 s a corner alone), a shorter pipe of black reads, and the order in which the
long benches start. A second run, on a clean clone of commit 93ebb4f, took 2714 s with every
figure equal.

Three changes followed, with no row dropped or loosened. Each mismatch sample's trim was found
once and kept for its other eight points until 15705f4 (see "One trim a part"), which took 80
untrimmed reads out of the run; both configurations use the KLU solver (see "KLU for the long benches"); and the
black bench went back to the default tolerance of 7 (see "Black at the default tolerance"). The
CI run of a6915d0, with the first two and black still at 15, took 1691 s: frames 476 to 526 s,
black points 44 s on average (4002 s in all), the last black point started at 832 s, inl ran 505
to 555 s a corner and the model 435 to 481 s in its first three corners and 318 to 320 s in the
last two, which started only when a slot came free at 1304 and 1322 s. The CI run of 14deb63,
with black at 7, took 1944 s, over the 30-minute aim: black points took 63 s on average (5641 s
in all, against 50 s a read with six reads side by side), the last started at 1085 s, inl ran 462 to 527 s, the model
370 to 409 s and then 339 to 383 s from 1512 s, and the faults 49 s after the specification's
rows. The specification's row order starts inl and the model after every black point, and their
ten jobs on eight slots make two waves, which set the run's last 800 s.

CI time
-------

CI's limit is 120 minutes, and a later machine may have only 2 cores, so the whole of ``bash
.ci/run`` has a budget of 7,200 processor-seconds (design review W2). ``.ci/run`` prints its
processor time beside its wall time, with the share of the build, the tests and each
configuration. It runs the configurations one after another, since side by side they ran up to
three times as many simulations as the machine has cores.

Processor time depends on what else runs
   One black read from the same deck (tt, sample 1, 27 C, 3.3 V) took 22.3 s of analysis time on
   an idle machine and 34.1 s with about five other simulations running, for the same 3,059 time
   points. Every processor time below therefore names the load it was taken under, and a CI whose
   configurations ran side by side on 8 cores spent more processor time than the same runs two at
   a time.

The cost of a read
   A time point costs about the same wherever it falls, and the points crowd around the
   sequencer's edges. In the black read above 2,270 points were accepted and 789 rejected; a
   quiet 100 ns holds 5 points at the 20 ns largest step, while each edge of a sequencer line
   takes 75 to 300 points in the 40 ns after it, as the phase driver, the decode and the
   bootstraps switch with edges of about 100 ps. The read slot alone holds about 1,250 points. The
   even bank's sampling, which the product runs between the odd bank's sampling and its read,
   takes about 390 points (13 %), and the start-up before the first line about 60. A read with
   fewer points therefore needs fewer edges, and the edges are the product's sequence. The
   netlist has 5,723 equations, about 800 transistors of which the phase driver holds 326 and the
   trim DAC 224, and 65 % of the analysis time is spent loading the devices.

Attempts
   1. Solver settings on one black read at tt (same deck, idle machine, 2026-12-25): device bypass
      (``option bypass=1``) took 22.1 s against 22.3 s and moved the read by 0.12 mV; Gear
      integration took 37.3 s (35.3 s at order 2) with 3,045 accepted and 1,052 rejected points.
      Neither was taken.
   2. The settle bench's largest step. CI runs the two-column settle deck 15 times (settle,
      settle_slice and settle_drawn at five corners), each at a 0.5 ns largest step. Copies of the
      tt run deck of the CI run of 15705f4 at other settings gave:

      .. list-table::
         :header-rows: 1

         * - Largest step, trtol
           - Newton iterations
           - Time points (in the five windows)
           - slot B fall / rise (ns)
           - hand-over rise / fall (ns)
         * - 0.1 ns, 7
           - 100,323
           - 31,611 (10,531)
           - 105.25 / 97.19
           - 64.88 / 78.30
         * - 0.5 ns, 7 (before)
           - 38,430
           - 9,278 (3,506)
           - 105.29 / 97.18
           - 64.88 / 78.31
         * - 1 ns, 7 (taken)
           - 31,023
           - 6,712 (2,701)
           - 105.39 / 97.04
           - 64.88 / 78.36
         * - 2 ns, 7
           - 27,297
           - 5,441 (2,311)
           - 105.82 / 96.82
           - 74.38 / 78.54
         * - none, 7
           - 24,900
           - 4,457 (2,050)
           - 106.24 / 93.48
           - 76.65 / 79.05
         * - 1 ns, 20
           - 24,407
           - 5,212 (2,008)
           - 105.43 / 97.05
           - 64.90 / 78.37

      At 2 ns and above the hand-over rise jumps by 9.5 to 12 ns, because its far end undershoots
      by 0.94 mV at tt and a coarser step takes the undershoot past 1 mV. A time-step tolerance
      of 20 at 1 ns would cut the iterations by a third with every edge within 0.43 ns at every
      corner, but it loosens a tolerance, so it was not taken. The span between the two lines is
      not idle (line 1's last slot, the bank change, line 2's pre-selection), and only 200 ns of it
      has every line static, the shortest span that ``scripts/phases.py`` keeps. Even with no
      step limit the transient takes 24,900 iterations, because the edges set the work. The 1 ns
      step takes about a fifth of the iterations out of each settle run.

      Every edge at every corner, before (0.5 ns, the CI run of 15705f4) and after (1 ns, the CI run
      of 5a4bc4b), in ns. ``signoff/column.toml`` runs the same deck on the same extraction as the
      channel and printed the same figures as it in both runs.

      .. list-table::
         :header-rows: 1

         * - Configuration, corner
           - slot B fall
           - hand-over rise
           - line start fall
           - slot B rise
           - hand-over fall
         * - channel, tt
           - 105.29 / 105.39
           - 64.88 / 64.88
           - 72.53 / 72.59
           - 97.18 / 97.11
           - 78.31 / 78.36
         * - channel, ss_cold
           - 117.19 / 117.20
           - 85.16 / 85.16
           - 74.95 / 74.95
           - 114.78 / 114.72
           - 93.92 / 94.11
         * - channel, ss_hot
           - 131.95 / 131.97
           - 95.10 / 95.13
           - 88.37 / 88.37
           - 145.22 / 145.17
           - 93.97 / 93.94
         * - channel, ff_cold
           - 79.60 / 79.73
           - 58.27 / 58.32
           - 65.90 / 66.06
           - 57.12 / 57.12
           - 66.61 / 66.92
         * - channel, ff_hot
           - 88.53 / 88.63
           - 64.63 / 64.67
           - 72.70 / 72.93
           - 71.10 / 70.86
           - 66.20 / 66.24
         * - column buffer, tt
           - 104.50 / 104.60
           - 64.03 / 64.03
           - 71.77 / 71.82
           - 98.38 / 98.24
           - 77.51 / 77.57
         * - column buffer, ss_cold
           - 116.21 / 116.22
           - 84.13 / 84.13
           - 73.85 / 73.85
           - 114.44 / 114.41
           - 93.72 / 93.86
         * - column buffer, ss_hot
           - 130.70 / 130.74
           - 93.97 / 94.00
           - 86.99 / 86.98
           - 144.71 / 144.70
           - 92.51 / 92.48
         * - column buffer, ff_cold
           - 79.05 / 79.18
           - 57.47 / 57.51
           - 65.07 / 65.22
           - 56.62 / 56.62
           - 65.20 / 65.63
         * - column buffer, ff_hot
           - 87.73 / 87.84
           - 63.68 / 63.74
           - 71.56 / 71.80
           - 70.77 / 70.53
           - 65.52 / 65.58

      No edge moved by more than 0.42 ns (the column buffer's hand-over fall at ff_cold), and the
      worst edge at ss_hot by 0.05 ns.
   3. The model's settle block ran its single-loop step without a largest step, so ngspice held
      it to the 0.1 ns print step (136 s of the model bench's 585 s at tt, ``taskset -c 0,1``); it
      now takes the dual loop's 0.5 ns. ``signoff sim signoff/dauntless_bus.toml model --corner
      tt`` then gave the single loop's rise and fall as 191.95 and 184.40 ns against 192.00 and
      184.30 ns in the CI run of 15705f4, and model_err_mv 0.2879 against 0.2962 mV (the levels
      include moved the read block too; see "Shared gates and levels").

   The black bench grew at the same time: each of its 90 runs reads its own sample untrimmed at
   27 C and 3.3 V before its trimmed read (see "One trim a part"), which adds 80 reads to the 100
   of the CI run of 15705f4.

Each bench's share
   Measured with ``taskset -c 0,1`` and ``/usr/bin/time`` on 2026-12-25, one bench at tt on the
   working tree, with two to three of these simulations sharing the two cores and other
   simulations on the other six: frame 411 s, inl 283 s, model 585 s (before attempt 3) and two
   black runs 148 s together. The whole CI's split is in the run below.

The CI run under two cores
   ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 5a4bc4b with an empty HOME, on
   2026-12-25 with nothing else running, exited 0 after 9,245 s of wall time (154 minutes, over CI's 120-minute limit)
   and 18,138 processor-seconds (user 17,982 s, system 156 s). ``signoff`` saw two cores and ran
   two jobs at a time. The build took 6 s, the tests 2 s, and the configurations
   750 s (column), 600 s (column_buffer) and 16,780 s (dauntless_bus). The budget of 7,200 s
   is missed, so ci_time stays on ``signoff/pending``. The wall time of each bench's runs, from the
   first and last file written in each run folder, adds up to about the processor time, because
   two jobs shared two cores (the model's jobs run two ngspice processes, so they read high):

   .. list-table::
      :header-rows: 1

      * - Configuration, bench
        - Runs
        - Wall time of its runs (s)
      * - dauntless_bus, black
        - 90
        - 8,042
      * - dauntless_bus, model
        - 5
        - 3,323
      * - dauntless_bus, frame
        - 5
        - 2,202
      * - dauntless_bus, inl
        - 5
        - 2,020
      * - dauntless_bus, settle
        - 5
        - 715
      * - column, settle
        - 5
        - 674
      * - column_buffer, settle
        - 5
        - 590
      * - dauntless_bus, flow
        - 1
        - 128
      * - dauntless_bus, noise
        - 5
        - 70
      * - dauntless_bus, small_sampling_cap (planted fault)
        - 1
        - 65
      * - dauntless_bus, boot
        - 5
        - 36
      * - dauntless_bus, loop
        - 5
        - 36
      * - dauntless_bus, pedestal
        - 5
        - 31
      * - dauntless_bus, small_boost_cap (planted fault)
        - 1
        - 27
      * - dauntless_bus, seq
        - 1
        - 25
      * - column, short_bus_track (planted fault)
        - 1
        - 12
      * - dauntless_bus, seq_sample_overlap (planted fault)
        - 1
        - 11
      * - column_buffer, open_s6_inn (planted fault)
        - 1
        - 1

   Against the CI run of 15705f4 the other figures moved little: the black points by 0.021 mV at
   most (sample 7 at 27 C and 3.3 V; the worst stays 0.395 mV), the untrimmed reads by 0.008 mV at
   most, boot_startup at tt from 0.081 to 0.090 mV (the levels include, see "Shared gates and
   levels"), model_agreement at tt from 0.296 to 0.288 mV, and noise by the inp term alone.

One fixture for the channel
   black, inl and the model's column check read column 1 on a fixture that holds one full column,
   the sequencer's phases for one column, and the other columns as folded loads. The design review
   (W11) asks that it read within 0.1 mV of the four-column channel. The frame's first pixel
   (column 1, 2.2 to 1.2 V, the first read of its line) is the same pixel as inl's first, and in
   the CI run of 15705f4 inl read it 0.58 mV higher than the frame at tt, 0.41 mV at ss_hot, 0.43
   mV at ss_cold, 0.84 mV at ff_cold and 0.71 mV at ff_hot (the model's column check agrees with
   inl within 2 uV). A copy of the frame's tt run deck at a time-step tolerance of 7 instead of 15
   moved that pixel by 0.06 mV (1.177697 against 1.177638 V), so the difference is the fixture's,
   not the frame's tolerance. Its cause is not traced, and the row fixture_agreement on
   ``signoff/pending`` keeps it open.

Crossing corners
----------------

Each block's shortest bench was run once outside CI at the corners that the specification's ranges
allow beside the locked five, with ``make -j3 crossings`` (``benches/crossings.toml``) on
2026-12-24: pedestal, boot, decode and clamp at commit 9ffb04e, loop and follower at ab7d199, and
settle at 8f4911c on the extracted column buffer. The other figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 3.6 V, logic 1.62 V
     - ss, 70 C, 3.6 V, logic 1.62 V
     - ff, 70 C, 3.0 V, logic 1.98 V
     - ss, 70 C, 3.0 V, passives low
     - ff, 0 C, 3.6 V, passives high
   * - pedestal_pp_mv (1.5)
     - 0.82
     - 0.72
     - 0.83
     - 0.62
     - 0.89
   * - startup_err_mv (1)
     - 0.070
     - 0.065
     - 0.060
     - 0.058
     - 0.066
   * - largest Vds in the bootstrap, V (5.5)
     - 3.87
     - 3.93
     - 3.53
     - 3.59
     - 3.84
   * - settle_ns (160)
     - 90.8
     - 101.6
     - 71.9
     - 69.8
     - 101.5
   * - pm_deg (50)
     - 81.2
     - 82.1
     - 81.2
     - 88.6
     - 78.7
   * - tail_vds_min_v
     - 0.145
     - 0.194
     - 0.242
     - 0.193
     - 0.192
   * - a0_min_db (budget 46)
     - 48.4
     - 46.7
     - 44.0
     - 44.3
     - 47.8
   * - decode_gap_ns (budget 2)
     - 5.14
     - 5.55
     - 4.27
     - 4.65
     - 5.02
   * - hold_ns (budget 5)
     - 9.34
     - 10.06
     - 6.46
     - 7.02
     - 8.95
   * - dac_rout_kohm (budget 13)
     - 8.17
     - 9.08
     - 7.53
     - 8.51
     - 7.28
   * - clamp_supply_spread_mv (budget 0.5)
     - 0.04
     - 0.33
     - 0.79
     - 0.37
     - 0.27

No block stops working and no row of the specification is missed at these corners, so none is kept
as a row of its own. Two budgets are missed: the follower's A0 falls to 44.0 dB fast and hot on
3.0 V (44.3 dB at ss_hot), and the clamp's step moves 0.79 mV over 3.0 to 3.6 V fast and hot,
against 0.5 mV. The second one reaches the trimmed black level, which the black rows measure at
every supply.

Recorded runs of the design review
----------------------------------

These benches have no row of their own, so ``signoff run`` does not run them. Each figure is from
``signoff sim`` on the schematic during design on 2026-12-23, with the blocks as committed unless a
line says otherwise.

.. list-table::
   :header-rows: 1

   * - Finding
     - Bench and corner
     - Figures
   * - R1
     - ``settle_single`` at tt
     - settle_single_ns 191.1 against 107.4 for the dual loop (``settle``)
   * - R2
     - ``clamp`` at tt (3.3 V), ss_cold (3.0 V), ff_cold (3.6 V)
     - clamp_step_mv -0.99, -0.68 and -1.39; at one process and temperature the step moves at most
       0.33 mV over 3.0 to 3.6 V (clamp_supply_spread_mv, worst at ss_hot)
   * - R3
     - ``clamp`` at ss_hot
     - dac_rout_kohm 9.08 (DAC and closed clamp), against 13 kohm
   * - R4
     - ``follower`` at ss_cold, with the 10/2 diode and 150/2 tail
     - tail_vds_min_v 0.144 V, follower_err_mv 4.21, a0_min_db 46.4
   * - R6
     - ``decode`` at ss_cold with AVDD 3.6 V and at ff_hot
     - decode_gap_ns 5.14 and 3.83, inprst_pulse_ns 18.2 and 12.5, hold_ns 9.34 and 6.23
   * - R8
     - ``boot`` at ff_cold and ff_hot, 2.2 V input
     - largest Vgs 3.74 and 3.76 V, Vgd 3.69 and 3.68 V, Vds 3.74 and 3.76 V, against 5.5 V

The follower's A0 is 44.3 dB at ss_hot, under the 46 dB budget, and its spread over 1.2 to 2.2 V
is 20.4 % there. The ``clamp`` bench was run before the bias cell took its final size, which the
clamp does not use.

Model bench
-----------

``model/`` is a Python model of the channel (numpy only). A pixel is held as its input plus the
pedestal of its sample, inp shares the hold charge after its reset to REFN, the dual loop copies
inp to the far end, and the sampler gives

::

   cds_out = vclamp + s0 + s1 (Vfar,rst - 2.0) + g1 dV + g2 dV^2,    dV = Vfar,sig - Vfar,rst

``model/channel.py`` holds one function a term, and ``model/parameters.py`` the table of
parameters and the block that each comes from. The far end's response to a step is a damped pair
and a real tail for each edge, and the kT/C noise of the two hold samples and the clamp's sample is
referred to the input by the channel's gain. The references are the model's own (1.968 and
2.032 V), and ``tests/test_levels.py`` fails when they differ from ``benches/levels.inc``.

The ``model`` bench (``python3 -m model.bench``) fits the parameters at each corner from three
block simulations through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

.. list-table::
   :header-rows: 1

   * - Block
     - Deck
     - Parameters
   * - sample
     - ``benches/model_sample.inc``: five full columns, each sampling one dark level into its odd
       bank through the phase driver on the sequencer's lines, and the middle column's input
       ramped with its reset sample closed and again with every sample open
     - pedestal of the reset and the signal sample against input, the hold capacitance with its
       parasitics
   * - read
     - ``benches/model_read.inc``: column 1, the whole slice, read through the bus into the
       sampler five times back to back in the sequencer's slot timing, each bank charged from the
       PGA input while the other is read, and a second sampler on a ramp
     - follower, slot-b offset, the sampler's gain and clamp step, the sampling capacitance
   * - settle
     - ``benches/settle.inc`` with the dual and the single loop
     - step responses, rising and falling

It then reads column 1 on transistors at nine input levels from 1.2 to 2.2 V (reset 2.2 V), one a
line through the sequencer's lines (``build/model_phases.inc``), in one ngspice session, and
prints model_err_mv, the largest difference of cds_out, with every fitted parameter. The column
check runs alongside the blocks, so a corner takes two processes. In the CI run of 14deb63, with
every core busy, a corner took 339 to 409 s. ``make model-transfer`` and ``make trim-yield`` run
the records of "Records of the model and trim" on a run's outputs.

Sequencer testbench
-------------------

``benches/seq_check.sv`` holds the sequencer's testbench and its reset test, and ``make seq`` runs
both in Icarus at 4 and at 128 columns (the ``seq`` bench, ``scripts/seq.py``), with a token chain
of the kit's sky130_fd_sc_hd__dfrtp_1 Verilog models. The testbench compares every output and
token flip-flop in every half clock with a model written from the datasheet's timing. It also
checks the pairs that must never overlap, the token's walk, the ping-pong of the banks, the first
line after reset, rst_n asserted mid-line and line edges that come too early, over a fixed list of
cases and then line edges drawn with a fixed seed.

The reset test starts with every register and line unknown and asserts rst_n for 40 ns between two
rising clock edges. From the first rising edge after the release to the end of the third line, it
counts every output and token flip-flop that is unknown or floating in any half clock, since until
that edge the asynchronous clears hold every register. Icarus takes an unknown ``if`` condition as
false, so an unknown register that only steers a branch is not seen.

Column buffer layout
--------------------

The column buffer (the OTA with its enable devices, Cf, Rz, S3, S5 and S6) is drawn by
``layout/column_buffer.tcl``, a Magic script that places the kit's device generators and wires
them by hand. ``make layout`` writes the GDS and the Magic views to ``build/layout/``, and
``make layout-png`` redraws ``doc/column_buffer.png`` from that GDS.

The block is one column pitch wide. From the bottom up it holds the avss rail, the tail with the
enable devices beside it, the input pair, the mirror with S3 at its upper right, the avdd rail,
and S6 and S5 on the bus side under a second avss rail. The inn and out tracks run up in metal 3
on the right of the pair and the mirror. Rz lies beside them, from Cf at the foot of the mirror up
to just under S3, where its inn end meets the track. Cf has its bottom plate on out, through a
metal 3 tab to the out track, and its top plate on inn, through a short metal 4 strap. The input
pair and the mirror are each drawn in common centroid with one dummy finger at each end. Every
terminal of a dummy is on one net, so LVS drops it and the schematic has no dummies. Every p tap
is on avss and every n well on avdd.

The mirror is drawn as two fingers a device and the tail as ten, as ``design/ota5t.spice`` gives
them. The junction areas there count every diffusion strip a device touches, with a strip shared
by two devices split between them and the dummies left out.

.. list-table::
   :header-rows: 1

   * - Pins
     - Edge
     - Layer
   * - inp, inn, inn_gate (the OTA's inverting gate, joined to inn in the slice)
     - bottom
     - metal 3
   * - en, enb, nbias
     - bottom
     - metal 2
   * - bus, sense
     - top
     - metal 3
   * - s3, s3b, s5, s5b, s6, s6b
     - top
     - metal 2
   * - avdd
     - rail across the block under S6 and S5
     - metal 1
   * - avss
     - rails along the bottom and top edges
     - metal 1

Sequencer flow
--------------

``rtl/seq.sv`` with 128 columns is taken through the stock OpenROAD-flow-scripts flow for the
kit's sky130hd platform, from synthesis to the routed database and the GDS. Yosys reads the
SystemVerilog through its built-in slang front end. ``flow/config.mk`` and ``flow/constraint.sdc``
hold the configuration and the constraints. ``make flow`` runs it in ``build/flow`` and prints the
three figures, and the ``flow`` bench of ``signoff/dauntless_bus.toml`` runs the same script in
its own folder. The flow uses two cores unless ``NUM_CORES`` says otherwise. It stops at the final
database and GDS, because the flow's ``make lvs`` fails as installed, so the sequencer's layout has
no LVS here.

The flow repairs timing at two library corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C), with a hold margin of 100 ps. ``flow/measure.tcl`` then times the final database at both
corners in OpenSTA, with the flow's extracted parasitics and a derate of 0.95 early and 1.05 late
on cells and nets. Setup slack includes the recovery checks of rst_n and hold slack its removal
checks. Violations are the detailed router's DRC markers plus the nets that break the antenna
rule (``check_antennas``).

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - clk
     - 200 ns period, registers on both edges
   * - rst_n, line
     - input delay 40 ns, driven by a buf_2
   * - every output
     - output delay 40 ns against both clock edges, load 20 fF

``signoff sim signoff/dauntless_bus.toml flow --corner tt`` on commit 02aeea0 took 71 s on two
cores, 70 s of it in the flow and its timing, and gave a setup slack of 57.43 ns (half_b to
ovalid, slow corner), a hold slack of 0.21 ns (line_meta to line_sync, fast corner) and no DRC
marker or antenna net. Setup slack is set by the 60 ns that the outputs are given, not by the
logic. The routed block holds 34 flip-flops in a die of 64.6 x 64.6 um, with 1926 um2 of cells
(52 % of the core).

Plots
-----

``doc/plots.py`` (``make plots``) reads each bench's run folders as follows:

.. list-table::
   :header-rows: 1

   * - Plot
     - Runs
     - Contents
   * - settle.png
     - model bench at tt and ss_hot (``settle_dual.txt``, ``settle_single.txt``)
     - far-end error after the rising and falling 1.0 V steps, dual and single loop
   * - inl.png
     - inl bench at every corner in the run
     - deviation from the best-fit line, referred to the input, at the eleven levels
   * - black.png
     - black bench at every temperature, supply and sample
     - black level before trim and after it, with the limit and the stretch
   * - noise.png
     - noise bench at tt (``weighted_spectrum.txt``)
     - CDS-weighted read-path noise density at the input, by group

The noise bench's post script writes ``weighted_spectrum.txt``, the read path's density weighted
by the CDS transfer and averaged over each step of the frequency grid, so that the density times
the step adds up to the square of ``read_uv``.

CI runs of 4335200 and 15705f4
------------------------------

The README and the datasheet gave these figures beside their results before the datasheet became
the one table of results. The CI run of commit 4335200 on 2026-12-25 took 2154 s on 8 cores and
15,649 processor-seconds (15,502 user, 147 system), over CI's aim of 30 minutes and over the 7,200
processor-seconds that a 2-core machine allows (``signoff/pending``, ci_time). The CI run of
15705f4, with the same circuits, gave the same figures to the digits printed here. In both, every
planted fault was caught: in the channel the boost capacitor, shrunk in the layout and the
schematic, by pedestal, the sampler's capacitor by noise and the sampling overlap by seq, and in
the column buffer (S6 open from inn) and the slice (a bus track cut short) by LVS.

The settle row is the worst of five edges of two full columns on two lines of the sequencer's
timing (``benches/settle_lines.inc``). In the CI run of 15705f4 they took (ns):

.. list-table::
   :header-rows: 1

   * - Edge
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - column 1's slot B read, falling
     - 105.3
     - 117.2
     - 131.9
     - 79.6
     - 88.5
   * - hand-over to column 2, rising
     - 64.9
     - 85.2
     - 95.1
     - 58.3
     - 64.6
   * - column 1's first read of the next line, from column 2's level
     - 72.5
     - 75.0
     - 88.4
     - 65.9
     - 72.7
   * - column 1's slot B read, rising
     - 97.2
     - 114.8
     - 145.2
     - 57.1
     - 71.1
   * - hand-over back, falling
     - 78.3
     - 93.9
     - 94.0
     - 66.6
     - 66.2

settle_slice gave the same figures in the slice's own configuration, and settle_drawn, with the
slice from its schematic around the extracted buffer, 104.5 ns at tt, 116.2 ns at ss_cold, 144.7 ns
at ss_hot, 79.1 ns at ff_cold and 87.7 ns at ff_hot.

The frame reads its dark pixels against the 2.000 V target at code 32 at +1.02 to +1.70 mV over
the five corners. Its first line samples a dark pixel of column 2 into a signal capacitor that
starts at 1.2 V, as a bright pixel of the row before leaves it, and that pixel (black2_mv) reads
+1.13 to +1.69 mV, within 0.21 mV of the other dark pixels at every corner.

Shared gates and levels
-----------------------

The decode and the phase driver each held a copy of the 3.3 V inverter, NOR2, NAND3 and NAND4,
equal device by device. Both now take them, with the decode's NOR3 and the phase driver's NAND2,
from ``design/gates33.spice``, which ``signoff/dauntless_bus.toml`` adds to every cell's schematic
and which the slice's schematic lists for LVS. ``signoff sim signoff/dauntless_bus.toml decode``
and ``settle`` at tt printed the same 60 and 29 figures as before the change, to the last digit,
and LVS of ``signoff/column.toml`` matched all four cells.

REFN, REFP and the logic high level (hi) are set in ``benches/levels.inc``, which
also holds the references behind their 50 ohm board resistance as a subcircuit. A source that
takes its value from a parameter reads it one ulp high (1.968 becomes 1.96800000000000019 V),
because ngspice writes the parameter out as 1.968000000000000e+00 and parses that back. The
figures move at the level of the benches' numerical noise. At tt, against the same decks with
the values typed in, phase_margin went from 80.1983 to 80.1987 deg, pedestal_pp_mv from
0.29322350 to 0.29322357 mV and startup_err_mv from 0.0813 to 0.0900 mV, while every edge of
settle stayed the same to the printed digit.
