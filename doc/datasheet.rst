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

MODEL_TABLE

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

RESULTS_TABLE

Typical curves
--------------

PLOTS

Open items
----------

OPEN_ITEMS
