CONFIG := signoff/dauntless_bus.toml
CORNER ?= tt
BENCHES := frame settle settle_single loop follower boot pedestal inl noise clamp decode black
PYTHON ?= python3

.PHONY: all build test signoff sim-% $(BENCHES) trim-search clean

all: build test

# the sequencer for the benches (4 columns) and for the product (128)
build: build/seq4.vvp build/seq128.vvp

build/seq4.vvp: rtl/seq.sv
	@mkdir -p build
	iverilog -g2012 -Pseq.COLUMNS=4 -o $@ $<

build/seq128.vvp: rtl/seq.sv
	@mkdir -p build
	iverilog -g2012 -Pseq.COLUMNS=128 -o $@ $<

test:
	$(PYTHON) tests/run.py

# one bench at one corner: make settle CORNER=ss_hot
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

# the full binary search of the trim code on transistors, recorded in doc/design_notes.rst
trim-search: build
	SIGNOFF_SEARCH=full signoff sim $(CONFIG) black --corner tt

clean:
	rm -rf build
