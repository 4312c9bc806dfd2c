Design review
=============

The plan was reviewed before design work by hand calculation, and a second time by reading the plan
and the specification. Each finding below gives the failing case, its severity, the fix taken and
the run that covers it. Runs named ``bench`` are decks under ``benches/`` run by
``signoff sim signoff/dauntless_bus.toml BENCH --corner CORNER``; their figures are from the
schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot the bus is about 15.8 kohm and 1.08 pF plus 0.6 pF of off S5 junctions, so passive
       settling to 1 mV needs about 225 ns. A Cf sized by the crossover rule makes the far end an
       integral loop that settles slower still.
     - Breaks settle and function
     - S5 is sized at the optimum of its Ron against 128 junction loads, S6 and the sense line are
       minimum. Cf is sized from the settle bench, not from the crossover rule.
     - ``settle`` (worse edge, near-end peak, far-end error at 200 ns), ``settle_single`` (S6 open,
       S3 closed), and the Cf sweep recorded in the design notes
   * - R2
     - A transmission-gate clamp at 1.5 V moves 3.3 fC of channel charge between 3.3 and 3.6 V,
       about 3 mV on cds_out.
     - Breaks black_trimmed
     - vclamp moves to 2.0 V. The clamp is a PMOS with its well at vclamp and its gate at 0 V when
       on, and a half-size dummy on cds_out.
     - ``clamp`` at tt (3.3 V), ss_cold (3.0 V) and ff_cold (3.6 V), and ``black`` at every supply
   * - R3
     - At ss_cold and 3.0 V six transmission gates near threshold plus a 16 kohm tap give about
       50 kohm, so the clamp lags the bus.
     - Eats black and function margin
     - PMOS-dominated DAC switches and wide res_high_po units hold R_DAC plus R_clamp to 13 kohm.
     - ``frame`` (a dark column after a 1.2 V and after a 2.2 V neighbour), ``clamp``
   * - R4
     - At ss_cold a 10/1 pair at 50 uA needs Vgs of about 1.2 V, so at a 1.2 V input the tail is
       in triode.
     - Breaks function at the bottom of the range
     - The OTA is enabled on its tail mirror's gate, with no series switch, and the pair runs at
       0.06 V overdrive or less at ss_cold.
     - ``follower`` at ss_cold (tail Vds and error from 1.15 to 2.25 V), ``inl`` at ss_cold
   * - R5
     - A flip-flop with no reset powers up at random, so many columns drive the bus at once.
     - Breaks the first row after reset
     - Every token flip-flop is the kit's sky130_fd_sc_hd__dfrtp_1 on rst_n, and the sequencer
       holds ovalid low until a sampled bank is read.
     - ``frame``, which starts three of its four flip-flops set; ``seq``, whose reset test starts
       with every register unknown and counts unknown outputs and token flip-flops after reset
   * - R6
     - A token that moves on the phases' edge lets inp reset and a read switch conduct together.
     - Breaks function where the race is lost
     - The token moves on the falling clock edge in mid-slot. The column decode gates inp reset
       with the global read lines, so they never conduct together.
     - ``decode`` at ss_cold with AVDD 3.6 V and at ff_hot; ``seq`` checks at the sequencer's
       pins that inprst never overlaps rdrst of its lines and that rdsig rises only with inprst
   * - R7
     - cds_out floats after the clamp opens, and the clamp closed on the edge that ends ovalid.
     - Breaks function with a real ADC
     - cds_out drives a gate of 50 fF or less. It is sampled on ovalid's falling edge, and the
       phase driver holds the bus hand-over and the clamp at least 5 ns after that edge.
     - ``frame`` (the ADC driver's input device on cds_out, a dark pixel after a full-scale one),
       ``decode`` (hold_ns)
   * - R8
     - At AVDD 3.6 V with a 2.2 V input the boosted gate reaches 5.8 V.
     - Minor
     - Gate-to-channel and drain-to-source voltages stay within 5.5 V, and a device whose drain
       sits on the boosted node is cascoded.
     - ``boot`` at ff_cold and ff_hot (largest Vgs, Vgd and Vds)
   * - R9
     - The black rows need 90 runs of a 4,000-device netlist, and a 128-column frame lasts 100 us.
     - Breaks CI time
     - The black bench reads one column with the other columns folded into one load per bus tap
       (kit devices widened). The sequencer takes the column count as a parameter (4 in benches).
     - CPU time of one black point and one frame run, recorded in the design notes; CI wall time
       printed by ``.ci/run``

Second review
-------------

These cases were found by reading the plan and the specification, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - inp keeps charge from the reset read into the signal read, so a dark pixel reads
       a·b·(Vrst - REFN) instead of zero: about 4 mV for a reset level 100 mV off the trimmed one.
     - Breaks black_trimmed and function
     - inp is reset to REFN again in slot B, between the reset read opening and the signal read
       closing. The sequencer raises inprst with rdsig, and the phase driver turns that into a
       pulse of at least 10 ns with 2 ns gaps.
     - ``frame`` reads dark pixels at reset levels of 2.2, 2.1 and 2.05 V; ``decode`` prints the
       pulse width
   * - S2
     - ovalid can change only on a clock edge, so its rising edge comes while cds_out still moves,
       and its falling edge comes with the bus hand-over.
     - Breaks function with a real ADC
     - cds_out is sampled on ovalid's falling edge. ovalid rises at 300 ns of the slot, and the
       phase driver delays the bus hand-over and the clamp by at least 5 ns after the edge.
     - ``frame`` samples every pixel at ovalid's falling edge; ``decode`` prints hold_ns
   * - S3
     - Nothing told the PGA when its output must hold the reset level and when the signal level.
     - Breaks the whole row where the two disagree
     - The timing table in the README gives both, in clock cycles from the line edge, with the
       least line period.
     - ``frame`` drives its inputs from that table alone
   * - S4
     - After reset the first line read a bank that was never sampled, so the image was shifted by
       a row with a false first row.
     - Breaks the first row after reset
     - The sequencer records which bank holds a sampled row and reads only such a bank, so ovalid
       stays low in the first line. The one-row latency and the extra line that reads the last row
       are in the README.
     - ``frame`` prints ovalid_first_line_v and reads eight pixels over three lines; ``seq``
       checks that no column is selected and ovalid stays low in the first line after every
       reset
   * - S5
     - S6's resistance changes several times over the input range, so a loop bench biased at
       mid-range can show a margin that a bright pixel does not have.
     - Breaks phase_margin
     - The loop bench runs the farthest and the nearest column at input levels from 1.2 to 2.2 V
       and prints the lowest margin.
     - ``loop``

Review of the first channel
---------------------------

The first channel was run on a clean clone and read as netlists, with probes added in copies of
the project. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The sequencer ended the reset sample and started the signal sample on one clock edge. The
       signal switch's turn-on pulled the shared input down by 343 mV while the reset switch was
       still closing, so the frame's dark pixels read +32 to +47 mV at code 32, outside the DAC's
       range, while the black bench, on phases of its own, read +3 mV.
     - Breaks black_trimmed in the product
     - The signal sample starts one clock after the reset sample ends. The black and inl benches
       read through the sequencer's own lines. A second cause of disagreement found on the way, the
       neighbour's tail switching on at mid-slot and moving nbias by 47 mV, is fixed by 100 pF on
       nbias.
     - ``frame`` prints each dark pixel's black level (``black2_mv``, ``black6_mv``,
       ``black7_mv``) at every corner; ``tests/test_phases.py`` checks the black bench's phases
       against the sequencer; the recorded frame and black runs at tt in the design notes;
       ``seq`` checks a clock between the two samples of a bank, and a planted fault that starts
       the signal sample with slot 2 must fail it
   * - V2
     - settle missed at ss_hot on both edges (186 ns rising, 175 ns falling). The series Cf wound
       up while the output clipped, and its charge decayed through Rz and the sense path with a
       20 ns time constant.
     - Breaks settle
     - Rz runs straight from out to inn with a small Cf across it, so nothing stores charge while
       the output clips. Five attempts are recorded in the design notes.
     - ``settle`` and ``loop`` at every corner, ``settle_single`` at tt and ss_hot for the
       dual-to-single ratio, the ``settle_drawn`` row of the column buffer's configuration
   * - V3
     - The noise estimate integrated the far end's noise in both reads up to 10 GHz, taking in
       flicker noise that CDS removes and counting the far node's wideband noise twice.
     - Breaks noise, or hides it
     - The spectrum is weighted by the CDS transfer with the clamp's own transfer in the first
       sample, fully-on switches with negative noise in the kit get 4kT/Ron, and each group's share
       is printed.
     - ``noise`` at every corner at 70 C; ``tests/test_noise.py``
   * - V4
     - CI took 2153 s and 2667 s against 30 minutes, mostly in the frame, inl and black.
     - Breaks CI's time
     - The frame runs with XSPICE's time-step tolerance at the analog default, a 20 ns largest
       step and only its measured nodes saved. inl reads its eleven levels in one transient, one
       line each. The idle columns fold into 8 groups.
     - CI's wall time, printed by ``.ci/run`` and given in the README
   * - V5
     - settle, settle_single and loop repeated their fixture and listed 127 idle columns one by
       one, while other benches folded them, and loop kept a dead copy of the bias cell.
     - Slows every change
     - One fixture, ``benches/bus_fixture.inc``, with the idle columns folded by ``column_load``
       alone. settle and settle_single differ only in one parameter.
     - A recorded settle run at tt with 127 separate idle columns against the folded load (within
       0.1 %), in the design notes
   * - V6
     - A line edge in mid-line restarted the line while the token was still in the chain. The new
       line's token entered beside the old one, so two columns drove the bus at once. The
       sequencer's testbench on the earlier sequencer found two columns selected together in 170
       half clocks at 4 columns and 3726 at 128.
     - Breaks function when a line edge comes early
     - The sequencer ignores a line edge while a line runs, except in the line's last clock, when
       the token has left the chain. The least line period is unchanged, and the rule is given
       under Timing in the README.
     - ``seq`` at 4 and 128 columns, with line edges in the sampling, in the reads and one clock
       early; the black and inl phase sources and the frame's trace, equal to those of the earlier
       sequencer
   * - V7
     - A model whose sampler was fitted with its far end driven through 1 kohm read every pixel
       about 1 mV low (clamp step 0.68 mV against 1.45 to 1.75 mV in the channel at tt), since the
       clamp opens while the loop still drives the bus.
     - Breaks model_agreement
     - The sampler's gain and clamp step are fitted from the read block, where the loop drives
       the full bus, with a term in the reset level.
     - ``model`` at every corner
   * - V8
     - In the model's read block a dark pixel at a 1.2 V reset level read 2.0 mV below one at
       2.2 V at ss_hot, and its far end moved 0.96 mV between the clamp's opening and ovalid's
       fall. No bench reads a column on transistors with a reset under 2.05 V.
     - The black level depends on the reset level by 2.48 mV at ss_hot
     - Open. ``make low-reset-black`` reads dark pixels at 1.2, 1.7 and 2.2 V reset levels on the
       extracted slice: 0.74 mV of spread at tt (-0.71 mV/V) and 2.48 mV at ss_hot. The slot B inp
       reset takes the far end to REFN: the unclamped cds_out leaks through the clamp's junctions
       for a low reset level, and the short reset opens while the bus still slews. The mend
       proposed keeps S5 and S6 open and S3 closed during that reset (a scratch run gave 0.13 and
       0.07 mV); it changes the drawn logic band and is not built yet.
     - ``make low-reset-black`` at tt and ss_hot (design notes, Black level at low reset levels);
       low_reset_black on ``signoff/pending``
   * - V9
     - The black bench ran at a time-step tolerance (``trtol``) of 15, checked only at tt without
       mismatch. Read untrimmed at 27 C and 3.3 V, three of the ten mismatch samples came out
       0.24 to 0.31 mV below their reads at the default of 7 (samples 2, 7 and 9), and the same
       sample moved by up to 0.27 mV between two CI runs whose only differences were the
       temperature of the point that first read it and the matrix solver.
     - Black figures off by up to 0.3 mV; a code may be chosen from a wrong read
     - The black bench runs at the default tolerance of 7. At 7 and at 10 the ten reads agree to
       28 uV, and the sparse and KLU solvers to 4 uV.
     - ``black`` at 90 points; the ten reads at 7, 10 and 15 in the design notes

Review of the model, trim and drawn buffer
------------------------------------------

The project at commit d4b162d was run on a clean clone and its netlists, benches and documents were
read, with benches run on copies, before the rest of the column slice was drawn. Rows W1, W3, W4
and W7 to W10 are closed by the drawn slice, and W5 and W6 since; W2 and W11 are open. Figures name
their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - settle was met on the extracted column buffer, while the bootstraps, hold capacitors, read
       and inp reset switches, inp wire, decode, level shifter and token flip-flop were simulated
       from their schematics with estimated wire loads.
     - The specification's settle row not shown on the extracted slice
     - The slice is drawn by ``layout/column.tcl`` around the buffer's drawn cell, with odd and
       even variants and a four-slice array, and the channel's configuration lists both variants
       and the slice with their layouts.
     - settle_slice of ``signoff/column.toml`` at every corner, DRC and LVS of the slice, its
       variants and the array, and every row of the channel's configuration on the extracted
       slice, in the CI run named in the README
   * - W2
     - CI spent 10,671 processor-seconds on d4b162d, past 120 minutes on a 2-core machine.
     - Breaks CI on a smaller machine
     - Open. ``.ci/run`` prints its processor time beside its wall time with each configuration's
       share, and runs the configurations one after another. The black bench keeps no record
       between runs: each run finds its own trim.
     - ci_time on ``signoff/pending``, with the figure of the CI run under ``taskset -c 0,1``
       (design notes, CI time)
   * - W3
     - loop and follower retyped Rz, Cf, S3, S5 and S6 to open the loop at the OTA's inverting
       gate, and settle, noise and the model's read block copied the hold capacitors, read
       switches and inp wire by hand.
     - Phase margin never measured on the drawn buffer, and a change to the design missed the
       benches
     - column_buffer has a port on the OTA's inverting gate (inn_gate), joined to inn in
       ``column.spice`` and in the slice's layout. loop and follower open the loop there in two
       column_buffer instances, and every other bench holds column or column_buffer and nothing
       below them.
     - loop and follower at every corner on the extracted buffer; the assembled netlist named in
       the design notes (Column slice layout)
   * - W4
     - No bench settled the bus hand-over, the product's rising edge.
     - The main edge not measured
     - ``benches/settle_lines.inc`` runs two lines with two full columns in the sequencer's
       timing. Column 1 reads 1.2 V after 2.2 V in slot B and hands the bus to column 2, which
       reads 2.2 V; on the next line column 1 takes the bus back and hands it over from 2.2 V to
       1.2 V. settle_ns is the worst of the five edges. The hand-over is not the slowest edge: the
       slot B reads are, because the signal read closes about 46 ns after the slot's edge.
     - settle at every corner, with every edge printed; the stretch of 120 ns is missed at
       ss_hot (design notes, Slot B reads are the slowest edges)
   * - W5
     - The noise estimate leaves out the inp reset's kT/C.
     - Small, but the estimate is incomplete
     - inp is reset before the reset read and again before the signal read, so the estimate adds
       kT C_inp / C_hold^2 for each read with its own hold capacitor. C_inp is the capacitance that
       the reset switch's noise sees, from AC sweeps of inp on the extracted slice in each reset
       state (about 180 fF at tt, of which the extracted wire is 37.5 fF). ``scripts/noise.py``
       prints it as inp_ktc_uv with inp_reset_ff and inp_signal_ff; ``tests/test_noise.py``
       checks the term against a known answer.
     - noise at every corner at 70 C in the CI run named in the README: the term is 17 to 23 uV,
       and at tt noise_uv went from 259.19 to 259.94 uV with every other share unchanged (design
       notes, CDS noise estimate)
   * - W6
     - Gates are defined twice, and the README and the datasheet give the same figures apart.
     - Slows every change
     - ``design/gates33.spice`` holds the 3.3 V gates that the decode and the phase driver use, and
       ``benches/levels.inc`` REFN, REFP and the logic level for every bench. The datasheet holds
       the one table of electrical results, and the README its results table with runs.
     - ``tests/test_docs.py`` compares the README's results with the datasheet's row by row;
       ``tests/test_levels.py`` compares the model's references with the include; decode and
       settle at tt gave every figure unchanged with the shared gates, and LVS of the slice passed
       (design notes, Shared gates and levels)
   * - W7
     - One busen, inprst, rdrst and rdsig crossing the slice would close two buffers onto the bus,
       or both hold capacitors of a bank onto inp, and an array that copies one slice would still
       pass LVS.
     - Two buffers on the bus
     - All eight column lines cross the slice on metal 4. ``column_odd`` and ``column_even`` tap
       their own set with one via stack a line, and ``column_array`` abuts odd, even, odd and even
       with a schematic wired as ``channel.spice``.
     - LVS of ``column_array`` in ``signoff/column.toml``; the frame on the extracted variants
   * - W8
     - The bootstrap's boosted gate and boost capacitor swing after the hold node is isolated,
       and each fF into the hold node adds about 0.5 mV of pedestal; pedestal and boot built the
       sampler from schematics.
     - Pedestal margin spent by 0.94 fF, unseen
     - An avss shield lies between the bootstraps and the hold capacitors. pedestal and boot hold
       the extracted slice and probe its hold and gate nets. ``scripts/coupling.py`` prints the
       extracted coupling: 0.092 fF from each boosted gate into its own hold node, under 0.001 fF
       from the boost plates and between hold nodes. The drawn input rail coupled 4.5 fF to
       phib_se, which an avss track now shields (design notes, Input rail beside phib_se).
     - pedestal at every corner on the extracted slice; the small boost capacitor fault, which
       patches the schematic and the layout
   * - W9
     - Interleaved hold capacitor units would couple hold nodes and carry a row's signal into the
       next read, and the 31.2 um unit was over the generator's 30 um.
     - A row's signal in the next read, 0.4 mV per fF per volt
     - Each capacitor is four 10.6 x 22.93 um units in one stack, with avss strips between
       stacks, repeated as separate instances in ``column.spice``. No coupling between hold nodes
       is extracted above 0.001 fF.
     - The frame, which starts with 1.2 V on column 2's odd-bank signal capacitor, as a 1.2 V
       pixel of the row before leaves it (``previous_signal_v``), and then samples and reads a
       dark pixel of column 2 in that bank (``black2_mv``)
   * - W10
     - The kit's flip-flop has no tap, and the level shifter's 1.8 V NMOS has its body on avss.
     - LVS of the slice fails, or DVSS shorts to AVSS
     - DVSS and AVSS are one net in the slice: the flip-flop's ground is avss in ``column.spice``
       and the kit's tap cell stands beside it on dvdd and avss, with no region marked apart.
     - LVS of the slice and the array
   * - W11
     - The levers named for the CI budget are already spent.
     - The budget cannot be met without structural cuts
     - Open. Three attempts are recorded: solver settings on a black read (bypass, Gear), the
       settle bench's largest step (1 ns taken), and the model's single-loop step (0.5 ns taken).
       A read's cost lies in the sequencer's edges, which are the product's. The one-column fixture
       reads the frame's first pixel 0.41 to 0.84 mV off, not within 0.1 mV.
     - ci_time and fixture_agreement on ``signoff/pending`` (design notes, CI time)
