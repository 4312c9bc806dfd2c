# dauntless-bus

dauntless-bus is a hard macro on SKY130 for a large-area CMOS X-ray detector. It is one output
channel of the column readout: 128 column sample-and-hold buffers take turns driving a long bus into
a correlated double sampling (CDS) stage at the bus's far end. Each column buffer is a
dual-feedback-loop follower. Switch S6 returns the bus's far end through a sense line to the OTA's
inverting input, so the bus switch S5 and the wire resistance sit inside the loop (Liu, Guo, Xu
and Yu, "Research on dual-feedback-loop column buffering technology for ultra-large-area high-speed
image sensors", Acta Electronica Sinica, 2025, section 2). A local resistor Rz with a small
capacitor Cf across it returns the output to the same input and sets the loop's damping. The black
level is trimmed once in production by a 6-bit clamp DAC.

The analog domain uses g5v0d10v5 devices at 3.0 to 3.6 V, the logic uses the kit's 1.8 V cells at
1.62 to 1.98 V, and the range is 0 to 70 C.

## Block diagram

```
in(k) --PGA--+--bootsw--Ch rst_odd --+
             +--bootsw--Ch sig_odd --+--tgate_read-- inp --+--------+
             +--bootsw--Ch rst_even--+   inp reset         | ota5t  |--out--S5-- bus tap
             +--bootsw--Ch sig_even--+   to REFN           |        |     |
                                             inn ----------+--------+     Rz||Cf to inn, S3 to inn
                                             inn --S6-- sense tap

bus    b1 --R-- b2 --R-- ... --R-- b32 --+-- far --cds (0.5 pF, PMOS clamp)-- cds_out
sense  s1 --R-- s2 --R-- ... --R-- s32 --+                 |
REFN, REFP --dac6 (64 res_high_po, PMOS tree)-- vclamp ----+
clk, rst_n, line --seq.sv-- kit buffers --phasedrv-- phase lines --decode-- every column
IBIAS --bias-- nbias to every column's tail mirror
```

Column k taps bus node ceil(k/4); column 1 is the farthest from the sampler. The frame holds four
full columns (1, 2, 127 and 128) and the other benches one. The idle columns are folded by
`column_load`, 16 of them onto the middle tap of each four, and onto the phase lines by
`line_load`.

## Results

The figures below come from the `signoff run` of `bash .ci/run` on a clean clone of commit 4335200
on 2026-12-25, which ran every row at the five locked corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot). Every bench that holds a full column (frame, settle, pedestal, boot, inl, noise, black,
model) simulates the column slice extracted from its layout, and loop holds two column buffers
extracted from theirs. The bias, the DAC, the bus, the sampler, the idle-column loads and the phase
driver have no layout and come from their schematics, which is why `signoff` marks every row "on the
schematic". The extracted slice carries its own 50 um of bus and sense track, which the bus fixture
models as well, so that piece (about 7 fF of the bus's 910 fF) is counted twice. The limits are the
specification's. All three configurations ended in `SIGNOFF PASS`, with every planted fault caught:
in the channel the boost capacitor, shrunk in the layout and the schematic, by pedestal, the
sampler's capacitor by noise and the sampling overlap by seq, and in the column buffer (S6 open from
inn) and the slice (a bus track cut short) by LVS. The run took 2154 s on 8 cores and 15,649
processor-seconds (15,502 user, 147 system), over CI's aim of 30 minutes and over the 7,200
processor-seconds that a 2-core machine allows (`signoff/pending`, ci_time). The datasheet,
`doc/datasheet.rst`, gives the same figures with their conditions.

| row | figure | limit | tt | worst corner | source | status |
|---|---|---|---|---|---|---|
| function_tt | frame_err_mv | 3 mV | 0.93 | (tt only) | extracted slice | met |
| function | frame_err_mv | 3 mV | 0.93 | 0.95 at ss_cold | extracted slice | met |
| power | power_mw | 1.5 mW | 1.027 | (tt only) | extracted slice | met |
| settle | settle_ns | 160 ns | 105.3 | 145.2 at ss_hot | extracted slice | met |
| settle_stretch | settle_ns | 120 ns | 105.3 | 145.2 at ss_hot | extracted slice | stretch, missed at ss_hot (`signoff/pending`) |
| settle_slice (slice's own configuration) | settle_ns | 160 ns | 105.3 | 145.2 at ss_hot | extracted slice | met |
| phase_margin | pm_deg | 50 deg | 80.2 | 64.2 at ff_cold | extracted buffer | met |
| boot_startup | startup_err_mv | 1 mV | 0.081 | 0.119 at ff_cold | extracted slice | met |
| pedestal | pedestal_pp_mv | 1.5 mV | 0.29 | 0.35 at ff_cold | extracted slice | met |
| inl | inl_mv | 2 mV | 0.77 | 0.83 at ss_cold | extracted slice | met |
| noise | noise_uv (estimate) | 300 uV | 259.2 | 267.6 at ff | extracted slice | met |
| black_trimmed | trimmed_err_mv | 2.5 mV | 0.395 worst of 90 points | (tt, 10 samples, 0 to 70 C, 3.0 to 3.6 V) | extracted slice | met |
| black_trimmed_stretch | trimmed_err_mv | 1.5 mV | 0.395 | (as above) | extracted slice | stretch, met |
| black_untrimmed | untrimmed_err_mv | reported | 1.64 to 2.01 | (27 C, 3.3 V, 10 samples) | extracted slice | reported |
| model_agreement | model_err_mv | 0.5 mV | 0.296 | 0.396 at ff_cold | model against the extracted slice | met |
| sequencer_bench | seq.failures | 0 | 0 | (4 and 128 columns, no corners) | RTL | met |
| sequencer_reset | seq.unknown_outputs | 0 | 0 | (4 and 128 columns, no corners) | RTL | met |
| flow_setup | setup_slack_ns | 0 ns | 57.48 | (slow and fast libraries) | routed sequencer | met |
| flow_hold | hold_slack_ns | 0 ns | 0.211 | (slow and fast libraries) | routed sequencer | met |
| flow_violations | violations | 0 | 0 | (routed sequencer) | routed sequencer | met |

Settle is the worst of five edges of two full columns on two lines of the sequencer's timing
(`benches/settle_lines.inc`): column 1's slot B read falling 1.0 V, the hand-over to column 2 rising
1.0 V, column 1's first read of the next line from column 2's level, its slot B read rising 1.0 V,
and the hand-over back, falling. The hand-overs take 64.9 and 78.3 ns at tt and 95.1 and 94.0 ns at
ss_hot. The slot B reads are the slowest edges, because the signal read closes about 46 ns after the
slot's edge at ss_hot, behind the inp reset (design notes, Slot B reads are the slowest edges). With
S6 open and S3 closed the single loop takes 192.0 ns (rising) and 184.3 ns (falling) at tt and 322.7
and 318.5 ns at ss_hot, from the model bench's step responses in the same run, against 68.5 and 84.7
ns, and 98.1 and 101.1 ns, for the dual loop in the model's own settle deck (`benches/settle.inc`,
column 1's own steps with the clamp closed).

Noise is an estimate of one CDS readout from `.noise` of the read path, weighted by the CDS transfer
with the clamp's own transfer in the first sample, plus the kT/C terms, since ngspice has no
periodic noise analysis. It runs at 70 C, so the cold and hot corners of one process agree. The
black rows read a dark pixel of column 1 through the sequencer's own lines. The frame prints its
dark pixels against the 2.000 V target at code 32: +1.02 to +1.70 mV at the five corners. Its first
line samples a dark pixel of column 2 into a signal capacitor that starts at 1.2 V, as a bright
pixel of the row before leaves it, and that pixel (black2_mv) reads +1.13 to +1.69 mV, within 0.21
mV of the other dark pixels at every corner.

## Getting started

On a machine of this project's kind (the EDA image with ngspice 45, Icarus Verilog 13, the
sky130A kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`), from a clean clone:

```
bash .ci/run
python3 tests/run.py
```

The first command installs what is missing, builds the sequencer for ngspice and the layouts, runs
the tests and then `signoff run` on every configuration in `signoff/`, and prints the open items,
its wall time and its processor time (user and system time of every process that it ran). The second
runs the measurement tests alone.

`signoff` is the project's sign-off tool and is needed for every bench. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
on `signoff/pending`.

While designing, one bench runs at one corner:

```
make build
signoff sim signoff/dauntless_bus.toml settle --corner tt
```

## Plots

`make plots` draws the datasheet's plots into `doc/` from the outputs of a whole `signoff run` in
`build/signoff/dauntless_bus`, with matplotlib installed in its own environment under `build/`.
`doc/plots.py` reads each bench's run folders as follows:

| plot | runs | contents |
|---|---|---|
| settle.png | model bench at tt and ss_hot (`settle_dual.txt`, `settle_single.txt`) | far-end error after the rising and falling 1.0 V steps, dual and single loop |
| inl.png | inl bench at every corner in the run | deviation from the best-fit line, referred to the input, at the eleven levels |
| black.png | black bench at every temperature, supply and sample | black level before trim and after it, with the limit and the stretch |
| noise.png | noise bench at tt (`weighted_spectrum.txt`) | CDS-weighted read-path noise density at the input, by group |

The noise bench's post script writes `weighted_spectrum.txt`, the read path's density weighted by
the CDS transfer and averaged over each step of the frequency grid, so that the density times the
step adds up to the square of `read_uv`. One bench's own run can be drawn alone, for example
`make plots RUN=build/signoff/dauntless_bus.sim.inl PLOTS=inl`. A run that is missing or cannot be
read stops the script with an error before any plot is drawn.

## Ports of the channel

| port | direction | description |
|---|---|---|
| AVDD, AVSS | supply | Analog supply, 3.0 to 3.6 V |
| DVDD, DVSS | supply | Logic supply, 1.62 to 1.98 V |
| in1 to in128 | analog in | PGA outputs, 1.2 to 2.2 V, the signal falling from the reset level |
| IBIAS | analog in | Bias current, 10 uA into the pin |
| REFN, REFP | analog in | Trim references, 1.968 V and 2.032 V |
| cds_out | analog out | High-impedance output for a gate input of 50 fF or less, sampled on ovalid's falling edge |
| clk | logic in | 5 MHz clock |
| rst_n | logic in | Asynchronous reset, active low |
| line | logic in | Start of a row, asynchronous, synchronised in two stages |
| trim[5:0] | logic in | Black-level code, static |
| ovalid | logic out | High from 300 ns into a read slot to its end; its falling edge is the sampling edge |

## Timing

One pixel takes two clock periods (400 ns). A line edge is seen on the first rising clock edge
after `line` rises (edge 0), and the line's slots start two edges later. A line has five blanking
slots and then one read slot for each column, plus one slot that shifts the token out, so lines
must come at least (6 + columns) x 400 ns apart (54.4 us for 128 columns).

While a line runs, the sequencer ignores line edges and does not keep them for later, because a
second line would put a second token into the chain. The one exception is a line edge whose slots
would start at the end of the running line's last clock (the second half of its tail slot, when the
token has already left the chain). That line starts at once, so lines at the least period follow
each other with no gap.

The PGA must hold each level over these windows, counted in clock cycles from edge 0:

| level | settled from | held until | sampled onto |
|---|---|---|---|
| reset | cycle 2 | cycle 6 (hold edge) | the reset capacitor of the bank written in this line |
| signal | cycle 6 plus 20 ns | cycle 10 (hold edge) | the signal capacitor of the same bank |

The signal switch closes at cycle 7, one clock after the reset switch has opened, because a
bootstrapped switch pulls its input down as it turns on and would disturb a reset sample that is
still being taken.

The banks alternate from line to line, starting with the odd bank after reset. A line reads the
other bank, and only if that bank has been sampled since reset. The first line after reset
therefore reads nothing and ovalid stays low. Row r appears during line r + 1, so one more line
edge reads the last row.

Within a read slot, the column's reset level is driven onto the bus with the clamp closed in
slot A (0 to 200 ns). In slot B the reset read opens, inp is reset to REFN for about 15 ns, and
the signal read closes. cds_out = vclamp + G (Vsig - Vrst), with G about 0.83. ovalid rises at
300 ns and falls at 400 ns, and the bus hand-over and the clamp move at least 5 ns after that
edge. The black level is cds_out for a dark pixel, and its target is (REFP + REFN)/2 = 2.000 V.
Code 32 is mid-scale, and each code moves vclamp by 1 mV (vclamp = REFN + code (REFP - REFN)/64).

The sequencer's outputs are high as in the table below, with the slots of a line numbered from 0.
Column k is read in slot k + 4, on the lines ending in _o when k is odd and in _e when it is even.
A line that reads nothing (the first after reset) drives only the sampling lines. At the
sequencer's pins inprst is high over the whole of slot B, and the phase driver turns its rising
edge into the short inp reset ahead of the signal read.

| output | high |
|---|---|
| samp_ro or samp_re | slots 0 and 1, in the bank that the line writes |
| samp_so or samp_se | slot 2 B and slot 3, in the same bank |
| bank | the whole line, when it reads the odd bank |
| busen | the column's read slot |
| clamp | slot A of every read slot |
| rdrst | slot B of the slot before the column's read slot, and slot A of the read slot |
| inprst | slot A of the slot before the column's read slot, and slot B of the read slot |
| rdsig | slot B of the column's read slot |
| ovalid | 300 to 400 ns of every read slot |
| tok_d | 300 ns into slot 3 to 300 ns into slot 5 |
| tok_clk | 100 to 300 ns of slots 4 to columns + 5 |
| token flip-flop of column k | 100 ns into slot k + 3 to 100 ns into slot k + 5 |

A column drives the bus only while its token and its bus enable are both high. The token reaches
the next column 100 ns into the slot before that column's read, so that its buffer is already on
when the read starts.

## Model

`model/` is a Python model of the channel (numpy only). A pixel is held as its input plus the
pedestal of its sample, inp shares the hold charge after its reset to REFN, the dual loop copies
inp to the far end, and the sampler gives

```
cds_out = vclamp + s0 + s1 (Vfar,rst - 2.0) + g1 dV + g2 dV^2,   dV = Vfar,sig - Vfar,rst
```

`model/channel.py` holds one function a term, and `model/parameters.py` the table of parameters
and the block that each comes from. The far end's response to a step is a damped pair and a real
tail for each edge, and the kT/C noise of the two hold samples and the clamp's sample is referred
to the input by the channel's gain.

The `model` bench (`python3 -m model.bench`) fits the parameters at each corner from three block
simulations through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

| block | deck | parameters |
|---|---|---|
| sample | `benches/model_sample.inc`: five full columns, each sampling one dark level into its odd bank through the phase driver on the sequencer's lines; the middle column's input ramped with its reset sample closed and again with every sample open | pedestal of the reset and the signal sample against input, the hold capacitance with its parasitics |
| read | `benches/model_read.inc`: column 1, the whole slice, read through the bus into the sampler five times back to back in the sequencer's slot timing, each bank charged from the PGA input while the other is read; a second sampler on a ramp | follower, slot-b offset, the sampler's gain and clamp step, the sampling capacitance |
| settle | `benches/settle.inc` with the dual and the single loop | step responses, rising and falling |

It then reads column 1 on transistors at nine input levels from 1.2 to 2.2 V (reset 2.2 V), one a
line through the sequencer's lines (`build/model_phases.inc`), in one ngspice session, and prints
model_err_mv, the largest difference of cds_out, with every fitted parameter. The column check
runs alongside the blocks, so a corner takes two processes; in the CI run of 14deb63, with every
core busy, a corner took 339 to 409 s.

Records too long for CI run on the model from a run's outputs: `make model-transfer` gives the
transfer curve at 1 mV steps and its best-fit INL at each corner of the run, and `make trim-yield`
the trim's yield over 100,000 parts drawn from the spread that the black bench measured. Their
results are in the design notes.

## Production trim

`trim/search.py` is the production trim: a dark input at 27 C and 3.3 V and a binary search on
the 6-bit code, each bit kept while the black level stays at or below 2.0005 V, which ends on the
code nearest the 2.000 V target. The procedure for the test floor is in the datasheet. The black
bench reads the untrimmed level on transistors, runs the search on the model seeded by that read,
and reads the found code on transistors at the run's temperature and supply, in one ngspice
session in pipe mode. A part is trimmed once, as on the test floor: the first run of a mismatch
sample keeps its untrimmed read and code in the bench's folder of that sign-off run
(`part_KEY.json`, keyed by a hash of the run's header without its temperature and supply lines,
the netlist and the deck's files), and the sample's runs at the other temperatures and supplies
apply that code without reading the untrimmed level again. `make trim-search` runs the whole
search on transistors instead.

## Sequencer testbench

`benches/seq_check.sv` holds the sequencer's testbench and its reset test, and `make seq` runs
both in Icarus at 4 and at 128 columns (the `seq` bench, `scripts/seq.py`), with a token chain of
the kit's sky130_fd_sc_hd__dfrtp_1 Verilog models. The testbench compares every output and token
flip-flop in every half clock with a model written from the timing above. It also checks the pairs
that must never overlap, the token's walk, the ping-pong of the banks, the first line after reset,
rst_n asserted mid-line and line edges that come too early, over a fixed list of cases and then
line edges drawn with a fixed seed. The reset test starts with every register and line unknown and
asserts rst_n for 40 ns between two rising clock edges. From the first rising edge after the
release to the end of the third line, it counts every output and token flip-flop that is unknown or
floating in any half clock, since until that edge the asynchronous clears hold every register.
Icarus takes an unknown `if` condition as false, so an unknown register that only steers a branch
is not seen.

## Column slice layout

The column slice is drawn by `layout/column.tcl`, which places the drawn column buffer, the logic
band (`layout/column_logic.tcl`) and the sampler (`layout/column_sampler.tcl`) one above the other
and wires them. It is 50.0 um wide, the column pitch, and 325.7 um high (`make layout`). From the bottom edge up
it holds the bus and sense tracks, the column buffer, the logic band with the decode, line
receivers, level shifter and token flip-flop, the read switches and inp reset, the four hold
capacitors, the bootstraps with their phase tracks, and the boost capacitors, with the input at the
top edge. `make layout` also writes the odd and even variants, which tap the _o or the _e column
lines, and an array of four slices. The design notes give the floorplan, the grounds, the extracted
coupling into the hold nodes and the one departure from the slice's rules, four logic lines that
cross the inp wire without a shield.

![Column slice layout](doc/column.png)

`signoff run signoff/column.toml` in the CI run of commit 4335200 gives these results, and ends
in `SIGNOFF PASS`:

| check | column | column_odd, column_even | column_array |
|---|---|---|---|
| DRC, in the kit's KLayout deck and Magic's full rules | no violation | no violation | no violation |
| LVS | 262 devices, 26 ports | 262 devices, 30 ports | 1048 devices, 33 ports |
| extraction, wiring capacitance | 1595 fF | 1637 fF | 6582 fF |
| area | 16,284 um2 | 16,284 um2 | 65,134 um2 |

The planted fault, a bus track that stops short of the slice's edge, is caught by the array's LVS.
The slice's own row, settle_slice, runs the two-column settle bench on the extracted slice: 105.3 ns
at tt, 117.2 ns at ss_cold, 145.2 ns at ss_hot, 79.6 ns at ff_cold and 88.5 ns at ff_hot, against
160 ns.

## Column buffer layout

The column buffer (the OTA with its enable devices, Cf, Rz, S3, S5 and S6) is drawn by
`layout/column_buffer.tcl`, a Magic script that places the kit's device generators and wires them
by hand. `make layout` writes the GDS and the Magic views to `build/layout/`, and
`make layout-png` redraws `doc/column_buffer.png` from that GDS.

![Column buffer layout](doc/column_buffer.png)

The block is 50.0 um wide, the column pitch, and 87.9 um high. From the bottom up it holds the
avss rail, the tail with the enable devices beside it, the input pair, the mirror with S3 at its
upper right, the avdd rail, and S6 and S5 on the bus side under a second avss rail. The inn and
out tracks run up in metal 3 on the right of the pair and the mirror. Rz lies beside them, from
Cf at the foot of the mirror up to just under S3, where its inn end meets the track. Cf has its
bottom plate on out, through a metal 3 tab to the out track, and its top plate on inn, through a
short metal 4 strap. The input pair and the mirror are each drawn in common centroid with one
dummy finger at each end. Every terminal of a dummy is on one net, so LVS drops it and the
schematic has no dummies. Every p tap is on avss and every n well on avdd.

The mirror is drawn as two fingers a device and the tail as ten, as `design/ota5t.spice` gives
them. The junction areas there count every diffusion strip a device touches, with a strip shared
by two devices split between them and the dummies left out.

| pins | edge | layer |
|---|---|---|
| inp, inn, inn_gate (the OTA's inverting gate, joined to inn in the slice) | bottom | metal 3 |
| en, enb, nbias | bottom | metal 2 |
| bus, sense | top | metal 3 |
| s3, s3b, s5, s5b, s6, s6b | top | metal 2 |
| avdd | rail across the block under S6 and S5 | metal 1 |
| avss | rails along the bottom and top edges | metal 1 |

`signoff run signoff/column_buffer.toml` in the CI run of commit 4335200 gives these results:

| check | result |
|---|---|
| DRC, in the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 16 devices and 16 ports match |
| extraction | 301 fF of wiring capacitance |
| area | 4394 um2 |
| planted fault, S6 open from inn | caught by LVS |

Its settle row (settle_drawn) runs the two-column settle bench with the slice from its schematic
around the extracted buffer, and gives 104.5 ns at tt, 116.2 ns at ss_cold, 144.7 ns at ss_hot,
79.1 ns at ff_cold and 87.7 ns at ff_hot.

## Sequencer flow

`rtl/seq.sv` with 128 columns is taken through the stock OpenROAD-flow-scripts flow for the
kit's sky130hd platform, from synthesis to the routed database and the GDS. Yosys reads the
SystemVerilog through its built-in slang front end. `flow/config.mk` and `flow/constraint.sdc`
hold the configuration and the constraints. `make flow` runs it in `build/flow` and prints the
three figures, and the `flow` bench of `signoff/dauntless_bus.toml` runs the same script in its
own folder. The flow uses two cores unless `NUM_CORES` says otherwise. It stops at the final
database and GDS, because the flow's `make lvs` fails as installed, so the sequencer's layout has
no LVS here.

The flow repairs timing at two library corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C), with a hold margin of 100 ps. `flow/measure.tcl` then times the final database at both
corners in OpenSTA, with the flow's extracted parasitics and a derate of 0.95 early and 1.05 late
on cells and nets. Setup slack includes the recovery checks of rst_n and hold slack its removal
checks. Violations are the detailed router's DRC markers plus the nets that break the antenna
rule (`check_antennas`).

| port | constraint |
|---|---|
| clk | 200 ns period, registers on both edges |
| rst_n, line | input delay 40 ns, driven by a buf_2 |
| every output | output delay 40 ns against both clock edges, load 20 fF |

`signoff sim signoff/dauntless_bus.toml flow --corner tt` on commit 02aeea0 gives these figures
and took 71 s on two cores, 70 s of it in the flow and its timing:

| figure | result | limit | worst path |
|---|---|---|---|
| setup_slack_ns | 57.43 | at least 0 | half_b to ovalid, slow corner |
| hold_slack_ns | 0.21 | at least 0 | line_meta to line_sync, fast corner |
| violations | 0 | 0 | no DRC marker, no antenna net |

Setup slack is set by the 60 ns that the outputs are given, not by the logic. The routed block
holds 34 flip-flops in a die of 64.6 x 64.6 um, with 1926 um2 of cells (52% of the core).

## Layout of the repository

| path | contents |
|---|---|
| design/ | One SPICE subcircuit a block |
| rtl/seq.sv | The sequencer, with the column count as a parameter |
| benches/ | ngspice decks, one a specification row, the design review's runs, the shared fixture (`bus_fixture.inc`), the sequencer's trace for the one-column benches, its testbench and reset test (`seq_check.sv`) and the crossing corners (`crossings.toml`, `make -j7 crossings`) |
| scripts/ | The measurements that the project writes (best-fit line, black-level trim, CDS noise estimate, the sequencer's failure counts, the flow's slack and violations) and the sequencer's lines as bench sources (`phases.py`) |
| model/ | The channel's model and its bench |
| trim/ | The production trim and its yield on the model |
| tests/ | Tests of those measurements, with their inputs in tests/cases/ |
| layout/ | The Magic scripts of the column buffer, the sampler, the logic band and the slice with its variants and array, their shared drawing procedures, and the script that draws the pictures |
| flow/ | The sequencer's configuration and constraints for OpenROAD-flow-scripts, and its timing script |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, the plots and the script that draws them |
