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
sets the loop's damping. The far end settles to 1 mV of a 1.0 V step in less than 100 ns at every
corner.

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
     - High from 300 ns into a read slot to its end

Operation
---------

One pixel takes two clock periods (400 ns). A line edge is seen on the first rising clock edge
after ``line`` rises (edge 0), and the line's slots start two edges later. A line has five
blanking slots, one read slot for each column and one slot that shifts the token out, so lines
must come at least 54.4 us apart. While a line runs, line edges are ignored, except one whose slots
would start in the running line's last clock, so lines at the least period follow each other
with no gap.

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
     - cycle 6 (hold edge)
     - the reset capacitor of the bank written in this line
   * - signal
     - cycle 6 plus 20 ns
     - cycle 10 (hold edge)
     - the signal capacitor of the same bank

The banks alternate from line to line, starting with the odd bank after reset. A line reads the
other bank, and only if that bank has been sampled since reset, so the first line after reset
reads nothing and ovalid stays low, and row r appears during line r + 1.

In a read slot the column's reset level is driven onto the bus with the clamp closed for the
first 200 ns. The clamp then opens, the reset read opens, inp is reset to REFN for about 15 ns and
the signal read closes. cds_out is valid from 300 ns into the slot, when ovalid rises, to its
falling edge at 400 ns, which is the sampling edge for the next stage. The bus hand-over and the
clamp move at least 5 ns after that edge.

Transfer function
-----------------

The output for a pixel with reset level Vrst and signal level Vsig is

::

   cds_out = vclamp + G (Vsig - Vrst) + black offset,    vclamp = REFN + code (REFP - REFN) / 64

with G about 0.83. The black level is cds_out for a dark pixel (Vsig = Vrst); its target is
(REFP + REFN)/2 = 2.000 V, reached at code 32 with no offset, and each code moves vclamp by 1 mV.

The Python model in ``model/`` splits this into its terms: each sample's pedestal against its
input, the charge that inp shares with the hold capacitor after its reset, the follower, the
slot-b offset, the clamp's step and the sampler's gain, the far end's step response and the kT/C
noise of the samples. Its parameters are fitted at each corner from block simulations, and the
model is checked against one column read on transistors at nine input levels. The reset-level
terms are fitted over reset levels of 1.7 to 2.2 V.

The parameters below were fitted by the ``model`` bench in the ``signoff run`` of
``bash .ci/run`` on a clean clone of commit 4335200, with the column slice extracted from its
layout and the rest of the channel from the schematic. Worst corners are in brackets.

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
   * - Model against transistors, worst of nine levels
     - 0.296 mV
     - 0.396 mV (ff_cold)

The fitted step responses settle within 0.9 ns of the settle deck's own figure in the same run.
Over the full transfer curve at 1 mV steps the model gives a best-fit INL of 0.48 to 0.68 mV
(``make model-transfer`` on that run's outputs).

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

Electrical characteristics
--------------------------

Figures from the ``signoff run`` of ``bash .ci/run`` on a clean clone of commit 4335200, at the
corners tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C), ff_cold (3.6 V, 0 C) and
ff_hot (3.6 V, 70 C); slow corners take the passives high and fast ones low, and the logic supply
is 1.8, 1.62 or 1.98 V. Source says where a figure comes from: extracted slice means the column
slice extracted from its layout, extracted buffer the column buffer alone, each with the rest of
the channel (bias, DAC, bus, sampler, idle-column loads, phase driver) from the schematic. The
limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 26 16 8 8 8 10 24

   * - Characteristic
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Far-end settling to 1 mV of a 1.0 V step, worst of five edges (two reads, two hand-overs, a line start), farthest columns
     - five corners
     -
     - 105.3 ns
     - 145.2 ns (ss_hot)
     - 160 ns (stretch 120 ns, missed at ss_hot)
     - extracted slice, settle bench
   * - Buffer phase margin with the bus load, farthest and nearest column
     - five corners
     - 64.2 deg (ff_cold)
     - 80.2 deg
     -
     - 50 deg
     - extracted buffer, loop bench
   * - Bootstrap start-up, first held sample against the fifth
     - five corners
     -
     - 0.081 mV
     - 0.119 mV (ff_cold)
     - 1 mV
     - extracted slice, boot bench
   * - Black level after trim, against 2.000 V
     - 0 to 70 C, 3.0 to 3.6 V, 10 mismatch samples, tt
     - -0.395 mV
     -
     - +0.191 mV
     - 2.5 mV (stretch 1.5 mV)
     - extracted slice, black bench, 90 points
   * - Black level before trim, at code 32
     - 27 C, 3.3 V, 10 samples
     - +1.64 mV
     - +1.76 mV
     - +2.01 mV
     - reported
     - extracted slice, black bench
   * - Signal-dependent pedestal, peak to peak
     - 1.2 to 2.2 V input, five corners
     -
     - 0.29 mV
     - 0.35 mV (ff_cold)
     - 1.5 mV
     - extracted slice, pedestal bench
   * - Best-fit INL, input-referred
     - 1.2 to 2.2 V input, five corners
     -
     - 0.77 mV
     - 0.83 mV (ss_cold)
     - 2 mV
     - extracted slice, inl bench (11 levels)
   * - Input-referred noise of one CDS readout
     - 70 C, five corners
     -
     - 259 uV
     - 268 uV (ff)
     - 300 uV
     - estimate from .noise plus kT/C, extracted slice, noise bench
   * - Channel power during readout
     - tt
     -
     - 1.027 mW
     -
     - 1.5 mW
     - extracted slice, frame bench
   * - Whole channel, worst pixel off the frame's best-fit line
     - five corners
     -
     - 0.93 mV
     - 0.95 mV (ss_cold)
     - 3 mV
     - extracted slice, frame bench
   * - Model against transistors on cds_out, nine levels
     - five corners
     -
     - 0.296 mV
     - 0.396 mV (ff_cold)
     - 0.5 mV
     - model against the extracted slice, model bench
   * - Sequencer testbench, failed checks
     - 4 and 128 columns
     -
     - 0
     -
     - 0
     - RTL in Icarus, seq bench
   * - Outputs unknown after reset
     - 4 and 128 columns
     -
     - 0
     -
     - 0
     - RTL in Icarus, seq bench
   * - Sequencer setup and hold slack, 5 % derate
     - ss 1.60 V 100 C and ff 1.95 V -40 C libraries
     - 0.211 ns (hold)
     -
     -
     - 0 ns
     - routed sequencer, 128 columns, flow bench (setup 57.5 ns)
   * - Routing and antenna violations of the sequencer
     -
     -
     - 0
     -
     - 0
     - routed sequencer, flow bench

On the model, 100,000 parts drawn from the spread of the black bench's ten samples (untrimmed
+1.76 mV mean, 0.12 mV deviation, and each condition's drift) all trim to within 1.5 mV at every
condition (the worst 0.72 mV off), and none lies outside the code's range (``make trim-yield`` on
the outputs of the run of 4335200). The search on transistors (``make trim-search``, tt, no
mismatch, run on commit 14deb63 with the buffer alone drawn) ended on the same code as the search
on the model, 30, which every sample of this run's black bench also found.

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the outputs of the same run.

.. figure:: settle.png

   Far-end error after the rising and the falling 1.0 V step, dual and single loop, at tt and
   ss_hot, on column 1's own steps with the clamp closed (model bench, extracted slice). The
   settle row's slowest edges, the slot B reads with the clamp open, are in the table above.

.. figure:: inl.png

   Deviation from the best-fit line over the input range, input-referred, at each corner (inl
   bench, extracted slice).

.. figure:: black.png

   Black level before trim (27 C, 3.3 V) and after trim at each temperature and supply, each
   mismatch sample a marker (black bench, extracted slice).

.. figure:: noise.png

   CDS-weighted noise density of the read path at the input, by group, at tt and 70 C (noise
   bench, an estimate from .noise; kT/C is not in it).

.. figure:: column.png

   The column slice as drawn, 50.0 x 325.7 um.

.. figure:: column_buffer.png

   The column buffer as drawn, 50.0 x 87.9 um.

Open items
----------

* The settle stretch of 120 ns is missed at ss_hot (145.2 ns), where the slot B reads are the
  slowest edges; the specification's 160 ns is met at every corner.
* The inp wire crosses tok_clk, rst_n, bank and bankb without a shield, with 0.046 to 0.079 fF
  from each on the extraction; the column lines cross it over an avss plate.
* The model's reset-level terms are fitted over reset levels of 1.7 to 2.2 V. In the model's read
  block a dark pixel at a 1.2 V reset read 2.0 mV below one at 2.2 V at ss_hot, and no bench reads
  a column on transistors with a reset level under 2.05 V, so the black level at low reset levels
  is not characterised.
* The sequencer's layout has no LVS, because the flow's LVS step fails as installed.
* The CI run that made these figures took 2154 s on 8 cores and 15,649 processor-seconds, over
  the 30 minutes that CI aims at and over the 7,200 processor-seconds of a 2-core machine.
