CONFIG := signoff/dauntless_bus.toml
CORNER ?= tt
BENCHES := frame settle settle_single loop follower boot pedestal inl noise clamp decode black model low_reset
PYTHON ?= python3

.PHONY: all build test signoff sim-% $(BENCHES) seq trim-search model-transfer trim-yield low-reset-black layout layout-png crossings flow plots clean

all: build test

# the sequencer for the benches (4 columns) and for the product (128), and its lines for the
# benches that read column 1 alone
build: build/seq4.vvp build/seq128.vvp build/black_phases.inc build/inl_phases.inc build/model_phases.inc layout

build/seq4.vvp: rtl/seq.sv
	@mkdir -p build
	iverilog -g2012 -Pseq.COLUMNS=4 -o $@ $<

build/seq128.vvp: rtl/seq.sv
	@mkdir -p build
	iverilog -g2012 -Pseq.COLUMNS=128 -o $@ $<

# a dark pixel, read in the second line
build/black_phases.inc: rtl/seq.sv benches/seq_phases.sv scripts/phases.py
	$(PYTHON) scripts/phases.py $@ 2.1:2.1

# eleven signal levels from one reset level, read one a line
INL_PIXELS := $(foreach level,1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2,2.2:$(level))
build/inl_phases.inc: rtl/seq.sv benches/seq_phases.sv scripts/phases.py
	$(PYTHON) scripts/phases.py $@ $(INL_PIXELS) --tran

# nine signal levels from one reset level, for the model's check on transistors
MODEL_PIXELS := $(foreach level,1.2 1.325 1.45 1.575 1.7 1.825 1.95 2.075 2.2,2.2:$(level))
build/model_phases.inc: rtl/seq.sv benches/seq_phases.sv scripts/phases.py
	$(PYTHON) scripts/phases.py $@ $(MODEL_PIXELS)

# dark pixels at reset levels of 2.2, 1.2, 1.7, 2.2, 1.7, 1.2 and 2.2 V, one a line: after the first,
# which follows the sequencer's reset, 1.7 V is read after a higher and a lower level, and 1.2 and 2.2 V
# each after both of the others
LOW_RESET_PIXELS := $(foreach level,2.2 1.2 1.7 2.2 1.7 1.2 2.2,$(level):$(level))
build/low_reset_phases.inc: rtl/seq.sv benches/seq_phases.sv scripts/phases.py
	$(PYTHON) scripts/phases.py $@ $(LOW_RESET_PIXELS)

low_reset: build/low_reset_phases.inc

# the black level at low reset levels on the extracted slice, outside CI (no row reads it), recorded
# in doc/design_notes.rst
low-reset-black: build/low_reset_phases.inc layout
	signoff sim $(CONFIG) low_reset --corner tt,ss_hot --out build/low_reset

test:
	$(PYTHON) tests/run.py

# one bench at one corner: make settle CORNER=ss_hot
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the sequencer's testbench and reset test in Icarus, at 4 and 128 columns; no corner bears on them
seq:
	signoff sim $(CONFIG) seq --corner tt

signoff: build
	signoff run $(CONFIG)

# the full binary search of the trim code on transistors at 27 C and 3.3 V, beside the model's
# search for the same part; recorded in doc/design_notes.rst
trim-search: build
	TRIM_SEARCH=full signoff sim $(CONFIG) black --corner tt --samples 0 --at temp=27

# records on the model from a run's outputs (RUN: a signoff output folder)
RUN ?= build/signoff/dauntless_bus
model-transfer:
	$(PYTHON) -m model.records $(RUN)

trim-yield:
	$(PYTHON) -m trim.population $(RUN)

# each block's shortest bench at the corners beside the locked five, outside CI: make -j7 crossings
CROSSINGS := ss_cold_3v6 ss_hot_3v6 ff_hot_3v0 ss_hot_passives_low ff_cold_passives_high
CROSSING_BENCHES := pedestal boot settle loop follower decode clamp

crossings: $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).log)

# one bench's corners run one after another, since signoff sim reuses the bench's folder
build/crossings/%.log: build
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $* --corner $$corner | head -1; \
	  grep -h "^[a-z_0-9]* *= *[-0-9.e+]*$$" build/signoff/crossings.sim.$*/spec/$*/$$corner*/run.log build/signoff/crossings.sim.$*/spec/$*/$$corner*/post.log 2>/dev/null | sed "s/^/  /"; \
	done > $@.part
	mv $@.part $@
	cat $@

# the column buffer and the slice around it, drawn by Magic from the kit's device generators and
# cells; column.tcl places the others and draws the odd and even variants and the four-slice array
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := column_buffer column_sampler column_logic column

layout: build/layout/column.gds

# Magic reads any .mag left in its folder before drawing, so the old views are removed first.
# column.tcl saves the slice, its variants and the array, and each gds is then written in a
# session of its own
build/layout/column.gds: $(foreach script,$(LAYOUT_SCRIPTS) draw gds,layout/$(script).tcl)
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && for script in $(LAYOUT_SCRIPTS); do \
	  $(MAGIC) ../../layout/$$script.tcl > $$script.log 2>&1 < /dev/null; \
	  grep -q "^size:" $$script.log || { tail -20 $$script.log; exit 1; }; \
	  grep "^size:" $$script.log | sed "s/^/$$script: /"; \
	done
	cd build/layout && for cell in column_odd column_even column_array column; do \
	  CELL=$$cell $(MAGIC) ../../layout/gds.tcl > gds_$$cell.log 2>&1 < /dev/null; \
	  test -s $$cell.gds || { tail -20 gds_$$cell.log; exit 1; }; \
	done

layout-png: build/layout/column.gds
	$(PYTHON_EXE) layout/plot.py build/layout/column_buffer.gds doc/column_buffer.png
	$(PYTHON_EXE) layout/plot.py build/layout/column.gds doc/column.png

# the sequencer through the kit's stock OpenROAD flow into build/flow, and its figures
flow:
	$(PYTHON) scripts/flow.py

# the datasheet's plots from a whole signoff run (or RUN=build/signoff/dauntless_bus.sim.inl PLOTS=inl),
# with matplotlib in its own environment
PLOTS ?=
PLOTS_VENV := build/plots-venv

$(PLOTS_VENV)/installed:
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install matplotlib
	touch $@

plots: $(PLOTS_VENV)/installed
	$(PLOTS_VENV)/bin/python doc/plots.py $(RUN) doc $(PLOTS)

clean:
	rm -rf build
