dauntless-bus
=============

dauntless-bus is one output channel of the column readout of a large-area CMOS X-ray detector,
built as a hard macro on SKY130. Each of its 128 columns samples the reset and signal levels of
its pixel onto hold capacitors, and the columns then take turns driving one long bus into a
correlated double sampling (CDS) stage at the bus's far end. The channel's output is the CDS
difference, offset by a clamp level that a 6-bit code trims once in production.

Each column buffer is a dual-feedback-loop follower. Switch S6 returns the bus's far end through a
sense line to the buffer's inverting input, so the bus switch S5 and the wire resistance sit
inside the loop (Liu, Guo, Xu and Yu, "Research on dual-feedback-loop column buffering technology
for ultra-large-area high-speed image sensors", Acta Electronica Sinica, 2025, section 2). A
resistor Rz with a small capacitor Cf across it returns the buffer's output to the same input and
sets the loop's damping.

Block diagram
-------------

::

   in(k) --PGA--+--bootsw--Ch rst_odd --+
                +--bootsw--Ch sig_odd --+--read switches-- inp --+--------+
                +--bootsw--Ch rst_even--+   inp reset            | ota5t  |--out--S5-- bus tap
                +--bootsw--Ch sig_even--+   to REFN              |        |     |
                                                inn -------------+--------+     Rz||Cf to inn, S3 to inn
                                                inn --S6-- sense tap

   bus    b1 --R-- b2 --R-- ... --R-- b32 --+-- far --cds (0.5 pF, PMOS clamp)-- cds_out
   sense  s1 --R-- s2 --R-- ... --R-- s32 --+                 |
   REFN, REFP --dac6 (64 res_high_po, PMOS tree)-- vclamp ----+
   clk, rst_n, line --seq.sv-- phase driver -- phase lines -- decode -- every column
   IBIAS --bias-- nbias to every column's tail mirror

The macro is 6.4 mm wide (128 columns at a 50 um pitch). The analog domain uses g5v0d10v5 devices
at 3.0 to 3.6 V, and the logic the kit's 1.8 V cells at 1.62 to 1.98 V, over 0 to 70 C.
Column k taps bus node ceil(k/4), so column 1 is the farthest from the sampler.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - AVDD, AVSS
     - supply
     - Analog supply, 3.0 to 3.6 V
   * - DVDD, DVSS
     - supply
     - Logic supply, 1.62 to 1.98 V
   * - in1 to in128
     - analog in
     - PGA outputs, 1.2 to 2.2 V, the signal falling from the reset level
   * - IBIAS
     - analog in
     - Bias current, 10 uA into the pin
   * - REFN, REFP
     - analog in
     - Trim references, 1.968 V and 2.032 V
   * - cds_out
     - analog out
     - High-impedance output for a gate input of 50 fF or less, sampled on ovalid's falling edge
   * - clk
     - logic in
     - 5 MHz clock
   * - rst_n
     - logic in
     - Asynchronous reset, active low
   * - line
     - logic in
     - Start of a row, asynchronous, synchronised in two stages
   * - trim[5:0]
     - logic in
     - Black-level code, static
   * - ovalid
     - logic out
     - High from 300 ns into a read slot to its end. Its falling edge is the sampling edge

Operation
---------

One pixel takes two clock periods (400 ns). A line edge is seen on the first rising clock edge
after ``line`` rises (edge 0), and the line's slots start two edges later. A line has five
blanking slots, one read slot for each column and one slot that shifts the token out, so lines
must come at least (6 + columns) x 400 ns apart, 54.4 us for 128 columns.

While a line runs, line edges are ignored and not kept for later, because a second line would put
a second token into the chain. The one exception is a line edge whose slots would start in the
running line's last clock (the second half of its tail slot, when the token has already left the
chain). That line starts at once, so lines at the least period follow each other with no gap.

In the first four slots every column samples its input onto the bank that the line writes, the
reset level and then the signal level. The PGA must hold each level over these windows, counted
in clock cycles from edge 0:

.. list-table::
   :header-rows: 1

   * - Level
     - Settled from
     - Held until
     - Sampled onto
   * - reset
     - cycle 2
     - cycle 6 plus 20 ns
     - the reset capacitor of the bank written in this line
   * - signal
     - cycle 6 plus 40 ns
     - cycle 10 plus 20 ns
     - the signal capacitor of the same bank

Each sampling switch opens after its hold edge (cycle 6 for the reset, cycle 10 for the signal),
behind the sequencer, the level shifter and the line driver, so a level that moves at the edge
itself is partly sampled. The frame and pedestal benches and the benches on the sequencer's trace
move the PGA 20 ns after each hold edge with a 20 ns edge, as the table gives.

The signal switch closes at cycle 7, one clock after the reset switch has opened, because a
bootstrapped switch pulls its input down as it turns on and would disturb a reset sample that is
still being taken.

The banks alternate from line to line, starting with the odd bank after reset. A line reads the
other bank, and only if that bank has been sampled since reset. The first line after reset
therefore reads nothing and ovalid stays low. Row r appears during line r + 1, so one more line
edge reads the last row.

In a read slot the column's reset level is driven onto the bus with the clamp closed in slot A
(0 to 200 ns). In slot B the clamp and the reset read open, inp is reset to REFN for about 15 ns
and the signal read closes. cds_out is valid from 300 ns into the slot, when ovalid rises, to its
falling edge at 400 ns. The bus hand-over and the clamp move at least 5 ns after that edge.

Column k is read in slot k + 4, on the lines ending in _o when k is odd and in _e when it is even.
The sequencer's outputs are high as below, with the slots of a line numbered from 0. A line that
reads nothing drives only the sampling lines.

.. list-table::
   :header-rows: 1

   * - Output
     - High
   * - samp_ro or samp_re
     - slots 0 and 1, in the bank that the line writes
   * - samp_so or samp_se
     - slot 2 B and slot 3, in the same bank
   * - bank
     - the whole line, when it reads the odd bank
   * - busen
     - the column's read slot
   * - clamp
     - slot A of every read slot
   * - rdrst
     - slot B of the slot before the column's read slot, and slot A of the read slot
   * - inprst
     - slot A of the slot before the column's read slot, and slot B of the read slot
   * - rdsig
     - slot B of the column's read slot
   * - ovalid
     - 300 to 400 ns of every read slot
   * - tok_d
     - 300 ns into slot 3 to 300 ns into slot 5
   * - tok_clk
     - 100 to 300 ns of slots 4 to columns + 5
   * - token flip-flop of column k
     - 100 ns into slot k + 3 to 100 ns into slot k + 5

At the sequencer's pins inprst is high over the whole of slot B, and the phase driver turns its
rising edge into the short inp reset ahead of the signal read. A column drives the bus only while
its token and its bus enable are both high. The token reaches the next column 100 ns into the slot
before that column's read, so that its buffer is already on when the read starts.

Transfer function
-----------------

The output for a pixel with reset level Vrst and signal level Vsig is

::

   cds_out = vclamp + G (Vsig - Vrst) + black offset,    vclamp = REFN + code (REFP - REFN) / 64

with G about 0.83 for a gate of 50 fF on cds_out. That is the load of the frame and the bus
fixture, the ADC driver's input device, an 8 x 2 um g5v0d10v5 gate of about 50 fF (a hand estimate
from the kit's oxide thickness and overlap capacitance, not simulated). The sampler's 0.5 pF
capacitor shares the far end's step with the capacitance on cds_out, so a lighter load raises G.
The black level is cds_out for a dark pixel (Vsig = Vrst), and its target is (REFP + REFN)/2 =
2.000 V. Code 32 is mid-scale and reaches the target with no offset, and each code moves vclamp by
1 mV.

The Python model in ``model/`` splits this into its terms: each sample's pedestal against its
input, the charge that inp shares with the hold capacitor after its reset, the follower, the
slot-b offset, the clamp's step and the sampler's gain, the far end's step response and the kT/C
noise of the samples. Its parameters are fitted at each corner from block simulations, and the
model is checked against one column read on transistors at nine input levels. The reset-level
terms are fitted over reset levels of 1.7 to 2.2 V.

The parameters below were fitted by the ``model`` bench in the ``signoff run`` of
``bash .ci/run`` on a clean clone of commit 15705f4, with the column slice extracted from its
layout and the rest of the channel from the schematic, and the single loop's step held to 0.1 ns
(0.5 ns since). Worst corners are in brackets. The model's agreement with the transistors is in
the electrical characteristics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Over the five corners
   * - G, signal gain at 1.7 V
     - 0.824
     - 0.805 (ff_hot) to 0.840 (ss_cold)
   * - Pedestal of the signal sample at 1.7 V
     - -2.37 mV
     - -3.11 (ff_cold) to -1.91 mV (ss_hot)
   * - Pedestal slope against input
     - 0.22 mV/V
     - 0.03 to 0.79 mV/V
   * - Follower, far end against hold level at 1.7 V
     - 0.9338, +16.5 mV
     - 0.9270 to 0.9391, +13.2 to +20.1 mV
   * - Slot-b offset at a 2.0 V reset level
     - +0.06 mV
     - +0.02 to +0.11 mV
   * - Clamp step
     - +1.60 mV
     - +1.35 (ss_cold) to +1.89 mV (ff_hot)
   * - Sampler gain
     - 0.877
     - 0.863 to 0.889
   * - Hold capacitor with its parasitics, sampler capacitor
     - 2.135 pF, 0.517 pF
     - 1.892 to 2.392 pF, 0.457 to 0.582 pF
   * - kT/C of one CDS readout, input-referred
     - 119 uV
     - 106 (ss_cold, 0 C) to 137 uV (ff_hot, 70 C)
   * - Far-end settling to 1 mV of a 1.0 V step, dual loop, rising and falling, column 1's own
       steps with the clamp closed
     - 68.5 ns, 84.7 ns
     - worst 102.4 ns (ss_cold, falling)
   * - Far-end settling to 1 mV of a 1.0 V step, single loop (S6 open, S3 closed)
     - 192.0 ns, 184.3 ns
     - worst 322.7 ns (ss_hot, rising)

The fitted step responses settle within 0.9 ns of the settle deck's own figure in the same run.
Over the full transfer curve at 1 mV steps the model gives a best-fit INL of 0.48 to 0.68 mV
(``make model-transfer`` on the outputs of the CI run of 4335200).

Black-level trim
----------------

The black level is trimmed once in production, at 27 C and 3.3 V, with every input held at a
dark level (reset and signal equal, 2.1 V) and the references at 1.968 V and 2.032 V. The code is
found by a binary search, from the top bit down:

#. Apply reset, start lines at the normal period, and discard the first line, which reads
   nothing.
#. Start with code 0. For each bit from bit 5 to bit 0, set the code with that bit added, wait
   one line, and read 16 dark pixels. Keep the bit if their mean is at most 2.0005 V, the target
   plus half a step.
#. The code after bit 0 is the one nearest the target. Six steps of 16 reads are needed.
#. If the code is 63 and its level is still below 1.9995 V, or the code is 0 and its level is
   above 2.0005 V, the black level lies outside the code's range (about -32 to +31 mV from the
   target). The part is reported with an error, and the code stays at that end stop.
#. Store the code. It is applied on trim[5:0] whenever the part runs.

The 16 reads of a step bring the read noise of about 0.26 mV rms down to 65 uV, well inside the
half-step band. The same search is ``trim/search.py``; the black bench runs it on the model,
seeded by each part's untrimmed read on transistors, and ``make trim-search`` runs it on
transistors.

The code is found at a 2.1 V reset level, and the black level moves with the reset level. Dark
pixels read on the extracted slice (``make low-reset-black``, working tree of 2026-12-25 at
15705f4) spread by 0.74 mV over reset levels of 1.2 to 2.2 V at tt (-0.71 mV/V), and by 2.48 mV at
ss_hot, where a 1.2 V reset reads 1.82 mV below a 2.2 V one and the dependence is not a line
(-1.32 mV/V over 1.7 to 2.2 V). This is open (design review V8).

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C), ff_cold (3.6 V, 0 C)
and ff_hot (3.6 V, 70 C). Slow corners take the passives high and fast ones low, and the logic
supply is 1.8, 1.62 or 1.98 V. The limits are the specification's. Each figure comes from one of
these runs:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What ran
   * - CI
     - The ``signoff run`` of ``bash .ci/run`` on a clean clone of commit 5a4bc4b under ``taskset -c 0,1``, every row at the
       five corners and the black rows over ten mismatch samples. Every bench that holds a full
       column simulated the column slice extracted from its layout, and loop two column buffers
       extracted from theirs. The bias, the DAC, the bus, the sampler, the idle-column loads and
       the phase driver have no layout and came from their schematics, so ``signoff`` marks the
       rows "on the schematic". settle_slice ran in the slice's own configuration
       (``signoff/column.toml``), and settle_drawn in the column buffer's, with the slice from its
       schematic around the extracted buffer.
   * - Schematic
     - ``signoff sim signoff/dauntless_bus.toml BENCH --corner tt --schematic`` for loop and
       pedestal, on the tree of commit 15705f4 with the shared 3.3 V gates and
       ``benches/levels.inc``, every block from its schematic. settle ran the same way in the
       column buffer's configuration (``signoff/column_buffer.toml``), whose deck names the
       schematic's nets, since ``benches/settle.sp`` and ``benches/boot.sp`` probe the extracted
       slice's flat net names and stop on the schematic. Boot, noise and the benches that take
       ten minutes or more were not run.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 10 10 12 12 10

   * - Row
     - Characteristic
     - Limit
     - Schematic, tt
     - CI, tt
     - CI, worst corner
     - CI, mismatch run
     - CI netlist
   * - function_tt
     - Whole channel, worst pixel off the frame's best-fit line, at tt
     - at most 3 mV
     - not run
     - 0.93 mV
     - tt only
     - none
     - extracted slice
   * - function
     - The same at every corner
     - at most 3 mV
     - not run
     - as function_tt
     - 0.95 mV at ss_cold
     - none
     - extracted slice
   * - settle
     - Far-end settling to 1 mV of a 1.0 V step, worst of five edges of columns 1 and 2 (two slot B
       reads, two hand-overs and a line start)
     - at most 160 ns
     - 101.5 ns
     - 105.4 ns
     - 145.2 ns at ss_hot
     - none
     - extracted slice
   * - settle_stretch
     - The same against the stretch
     - at most 120 ns
     - as settle
     - as settle
     - as settle, missed at ss_hot
     - none
     - extracted slice
   * - settle_slice
     - The same bench in the slice's own configuration
     - at most 160 ns
     - as settle
     - 105.4 ns
     - 145.2 ns at ss_hot
     - none
     - extracted slice
   * - settle_drawn
     - The same bench in the column buffer's own configuration
     - at most 160 ns
     - as settle
     - 104.6 ns
     - 144.7 ns at ss_hot
     - none
     - extracted buffer
   * - phase_margin
     - Buffer phase margin with the bus load, worse of columns 1 (farthest) and 128 (nearest)
       with the clamp closed, at five input levels over 1.2 to 2.2 V. A column in the middle of
       the bus read with the clamp open, as in slot B, has less margin; no bench measures it
     - at least 50 deg
     - 83.7 deg
     - 80.2 deg
     - 64.2 deg at ff_cold
     - none
     - extracted buffer
   * - boot_startup
     - Bootstrap start-up while the analog supply ramps, first held sample against the fifth
     - at most 1 mV
     - not run
     - 0.090 mV
     - 0.130 mV at ff_cold
     - none
     - extracted slice
   * - black_trimmed
     - Black level of column 1 after trim against 2.000 V, over 0 to 70 C and 3.0 to 3.6 V, at
       the code found from column 1's own dark read at 27 C and 3.3 V, on a one-column fixture.
       It leaves out every other column's offset from the trimmed level
     - at most 2.5 mV
     - not run
     - mismatch run only
     - tt only
     - 0.395 mV worst of 90 points (sample 2, 27 C, 3.0 V)
     - extracted slice
   * - black_trimmed_stretch
     - The same (column 1 trimmed on its own dark read) against the stretch
     - at most 1.5 mV
     - not run
     - mismatch run only
     - tt only
     - as black_trimmed, met
     - extracted slice
   * - black_untrimmed
     - Black level of column 1 before trim at code 32, 27 C and 3.3 V
     - reported
     - not run
     - mismatch run only
     - tt only
     - 1.64 to 2.02 mV over 10 samples
     - extracted slice
   * - pedestal
     - Signal-dependent pedestal over a 1.2 to 2.2 V input, peak to peak, with the sampling
       phases from ideal 2 ns edges through 100 ohm, not from the phase driver
     - at most 1.5 mV
     - 0.81 mV
     - 0.29 mV
     - 0.35 mV at ff_cold
     - none
     - extracted slice
   * - inl
     - Best-fit INL over a 1.2 to 2.2 V input at eleven levels, input-referred
     - at most 2 mV
     - not run
     - 0.77 mV
     - 0.83 mV at ss_cold
     - none
     - extracted slice
   * - noise
     - Input-referred noise of one CDS readout at 70 C, an estimate from .noise plus the kT/C of the
       hold, clamp and inp resets
     - at most 300 uV
     - not run
     - 259.9 uV
     - 268.6 uV at ff_cold and ff_hot
     - none
     - extracted slice
   * - power
     - Channel power during readout (selected column's buffer and all shared circuits)
     - at most 1.5 mW
     - not run
     - 1.027 mW
     - tt only
     - none
     - extracted slice
   * - model_agreement
     - Model against transistors on cds_out, worst of nine input levels
     - at most 0.5 mV
     - not run
     - 0.288 mV
     - 0.395 mV at ff_cold
     - none
     - model against the extracted slice
   * - sequencer_bench
     - Failed checks of the sequencer's testbench at 4 and 128 columns
     - 0
     - not applicable
     - 0
     - no corners
     - none
     - RTL in Icarus
   * - sequencer_reset
     - Outputs unknown after reset at 4 and 128 columns
     - 0
     - not applicable
     - 0
     - no corners
     - none
     - RTL in Icarus
   * - flow_setup
     - Setup slack of the sequencer at 128 columns, worse of the slow and fast libraries with a
       derate of 0.95 and 1.05
     - at least 0 ns
     - not applicable
     - 57.48 ns
     - no corners
     - none
     - routed sequencer
   * - flow_hold
     - Hold slack, the same way
     - at least 0 ns
     - not applicable
     - 0.211 ns
     - no corners
     - none
     - routed sequencer
   * - flow_violations
     - Routing DRC markers and antenna violations of the sequencer
     - 0
     - not applicable
     - 0
     - no corners
     - none
     - routed sequencer

The settle row's five edges are the slot B read falling 1.0 V, the hand-over to column 2 rising,
the next line's first read falling from column 2's level, the slot B read rising and the hand-over
back, falling. The slot B reads are the slowest, since the signal read closes behind the inp reset.

On the model, 100,000 parts drawn from the spread of the black bench's ten samples (untrimmed
+1.76 mV mean, 0.12 mV deviation, and each condition's drift) all trim to within 1.5 mV at every
condition (the worst 0.72 mV off), and none lies outside the code's range (``make trim-yield`` on
the outputs of the CI run of 4335200). The search on transistors (``make trim-search``, tt, no
mismatch, run on commit 14deb63 with the buffer alone drawn) ended on the same code as the search
on the model, 30, which every sample of the CI run's black bench also found.

Layout
------

``signoff run signoff/column.toml`` and ``signoff run signoff/column_buffer.toml`` in the CI run of
commit 5a4bc4b give these results for the drawn cells. DRC runs the kit's KLayout deck and Magic's
full rules, and the extraction takes capacitance only.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Wiring capacitance
     - Area
   * - column
     - no violation
     - 262 devices, 26 ports
     - 1595 fF
     - 16,284 um2
   * - column_odd, column_even
     - no violation
     - 262 devices, 30 ports
     - 1637 fF
     - 16,284 um2
   * - column_array
     - no violation
     - 1048 devices, 33 ports
     - 6582 fF
     - 65,134 um2
   * - column_buffer
     - no violation
     - 16 devices, 16 ports
     - 301 fF
     - 4394 um2

The slice's extraction carries its own 50 um of bus and sense track, which the bus
fixture models as well, so that piece (about 7 fF of the bus's 910 fF) is counted twice in every
figure on the slice. The planted layout faults are caught by LVS: a bus track cut short in the
array, and S6 opened from inn in the column buffer.

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the outputs of the CI run of
commit 4335200, whose figures the CI run of 15705f4 repeats.

.. figure:: settle.png

   Far-end error after the rising and the falling 1.0 V step, dual and single loop, at tt and
   ss_hot, on column 1's own steps with the clamp closed (model bench, extracted slice). The
   settle row's slowest edges, the slot B reads with the clamp open, are in the table above.

.. figure:: inl.png

   Deviation from the best-fit line over the input range, input-referred, at each corner (inl
   bench, extracted slice).

.. figure:: black.png

   Black level of column 1 before trim (27 C, 3.3 V) and after trim at each temperature and
   supply, at the code found from its own dark read, each mismatch sample a marker (black bench,
   extracted slice).

.. figure:: noise.png

   CDS-weighted noise density of the read path at the input, by group, at tt and 70 C (noise
   bench, an estimate from .noise without the kT/C terms).

.. figure:: column.png

   The column slice as drawn, 50.0 x 325.7 um.

.. figure:: column_buffer.png

   The column buffer as drawn, 50.0 x 87.9 um.

Open items
----------

* The settle stretch of 120 ns is missed at ss_hot, where the slot B reads are the slowest edges.
  The specification's 160 ns is met at every corner.
* The inp wire crosses tok_clk, rst_n, bank and bankb without a shield, with 0.046 to 0.079 fF
  from each on the extraction. The column lines cross it over an avss plate.
* The model's reset-level terms are fitted over reset levels of 1.7 to 2.2 V. In the model's read
  block a dark pixel at a 1.2 V reset read 2.0 mV below one at 2.2 V at ss_hot, and no bench reads
  a column on transistors with a reset level under 2.05 V, so the black level at low reset levels
  is not characterised.
* The sequencer's layout has no LVS, because the flow's LVS step fails as installed.
