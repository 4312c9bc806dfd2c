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

Column k taps bus node ceil(k/4), so column 1 is the farthest from the sampler. The frame holds four
full columns (1, 2, 127 and 128), and the other benches the columns that they read. The idle columns
are folded by `column_load`, 16 of them onto the middle tap of each four, and onto the phase lines
by `line_load`.

## Results

The figures below come from the `signoff run` of `bash .ci/run` on a clean clone of commit 5a4bc4b under `taskset -c 0,1`,
which ran every row at the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the black
rows over ten mismatch samples. Every bench that holds a full column (frame, settle, pedestal, boot,
inl, noise, black, model) simulated the column slice extracted from its layout, and loop two column
buffers extracted from theirs. The bias, the DAC, the bus, the sampler, the idle-column loads and
the phase driver have no layout and come from their schematics, which is why `signoff` marks every
row "on the schematic". The limits are the specification's. All three configurations ended in
`SIGNOFF PASS`, and every planted fault was caught. The datasheet (`doc/datasheet.rst`) gives each
row with its conditions and its figure on the schematic at tt, and `tests/test_docs.py` fails where
the two tables differ.

| row | figure | limit | tt | worst corner | mismatch run | netlist | status |
|---|---|---|---|---|---|---|---|
| function_tt | frame_err_mv | at most 3 mV | 0.93 | tt only | none | extracted slice | met |
| function | frame_err_mv | at most 3 mV | as function_tt | 0.95 at ss_cold | none | extracted slice | met |
| settle | settle_ns | at most 160 ns | 105.4 | 145.2 at ss_hot | none | extracted slice | met |
| settle_stretch | settle_ns | at most 120 ns | as settle | as settle, missed at ss_hot | none | extracted slice | stretch, missed at ss_hot (`signoff/pending`) |
| settle_slice | settle_ns, slice's own configuration | at most 160 ns | 105.4 | 145.2 at ss_hot | none | extracted slice | met |
| settle_drawn | settle_ns, column buffer's own configuration | at most 160 ns | 104.6 | 144.7 at ss_hot | none | extracted buffer | met |
| phase_margin | pm_deg, columns 1 and 128 with the clamp closed (less mid-bus with the clamp open, not measured) | at least 50 deg | 80.2 | 64.2 at ff_cold | none | extracted buffer | met |
| boot_startup | startup_err_mv | at most 1 mV | 0.090 | 0.130 at ff_cold | none | extracted slice | met |
| black_trimmed | trimmed_err_mv, column 1 trimmed on its own dark read (other columns' offsets left out) | at most 2.5 mV | mismatch run only | tt only | 0.395 worst of 90 points (sample 2, 27 C, 3.0 V) | extracted slice | met |
| black_trimmed_stretch | trimmed_err_mv, as black_trimmed | at most 1.5 mV | mismatch run only | tt only | as black_trimmed, met | extracted slice | stretch, met |
| black_untrimmed | untrimmed_err_mv, column 1 | reported | mismatch run only | tt only | 1.64 to 2.02 over 10 samples | extracted slice | reported |
| pedestal | pedestal_pp_mv, sampling phases from ideal 2 ns edges through 100 ohm, not the phase driver | at most 1.5 mV | 0.29 | 0.35 at ff_cold | none | extracted slice | met |
| inl | inl_mv | at most 2 mV | 0.77 | 0.83 at ss_cold | none | extracted slice | met |
| noise | noise_uv (estimate) | at most 300 uV | 259.9 | 268.6 at ff_cold and ff_hot | none | extracted slice | met |
| power | power_mw | at most 1.5 mW | 1.027 | tt only | none | extracted slice | met |
| model_agreement | model_err_mv | at most 0.5 mV | 0.288 | 0.395 at ff_cold | none | model against the extracted slice | met |
| sequencer_bench | seq.failures | 0 | 0 | no corners | none | RTL in Icarus | met |
| sequencer_reset | seq.unknown_outputs | 0 | 0 | no corners | none | RTL in Icarus | met |
| flow_setup | setup_slack_ns | at least 0 ns | 57.48 | no corners | none | routed sequencer | met |
| flow_hold | hold_slack_ns | at least 0 ns | 0.211 | no corners | none | routed sequencer | met |
| flow_violations | violations | 0 | 0 | no corners | none | routed sequencer | met |

## Getting started

On a machine of this project's kind (the EDA image with ngspice 45, Icarus Verilog 13, the
sky130A kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`), from a clean clone:

```
bash .ci/run
python3 tests/run.py
```

The first command installs what is missing, builds the sequencer for ngspice and the layouts, runs
the tests and then `signoff run` on every configuration in `signoff/`, and prints the open items,
its wall time and its processor time (user and system time of every process that it ran), with the
shares of the build, the tests and each configuration. The second runs the measurement tests
alone.

`signoff` is the project's sign-off tool and is needed for every bench. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
on `signoff/pending`.

While designing, one bench runs at one corner:

```
make build
signoff sim signoff/dauntless_bus.toml settle --corner tt
```

`make plots` draws the datasheet's plots into `doc/` from the outputs of a whole `signoff run` in
`build/signoff/dauntless_bus`, with matplotlib installed in its own environment under `build/`. One
bench's run can be drawn alone, for example
`make plots RUN=build/signoff/dauntless_bus.sim.inl PLOTS=inl`. A run that is missing or cannot be
read stops the script with an error before any plot is drawn.

## Layout of the repository

| path | contents |
|---|---|
| design/ | One SPICE subcircuit a block, and the 3.3 V gates that the decode and the phase driver share (`gates33.spice`) |
| rtl/seq.sv | The sequencer, with the column count as a parameter |
| benches/ | ngspice decks, one a specification row, the design review's runs, the shared fixture (`bus_fixture.inc`), the references and logic level (`levels.inc`), the sequencer's trace for the one-column benches, its testbench and reset test (`seq_check.sv`) and the crossing corners (`crossings.toml`, `make -j7 crossings`) |
| scripts/ | The measurements that the project writes (best-fit line, black-level trim, CDS noise estimate, the sequencer's failure counts, the flow's slack and violations) and the sequencer's lines as bench sources (`phases.py`) |
| model/ | The channel's model and its bench |
| trim/ | The production trim and its yield on the model |
| tests/ | Tests of those measurements, with their inputs in tests/cases/, and the check that the README's results agree with the datasheet |
| layout/ | The Magic scripts of the column buffer, the sampler, the logic band and the slice with its variants and array, their shared drawing procedures, and the script that draws the pictures |
| flow/ | The sequencer's configuration and constraints for OpenROAD-flow-scripts, and its timing script |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, the plots and the script that draws them |
