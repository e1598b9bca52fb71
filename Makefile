# oleslope build and test

SIGNOFF ?= signoff
CONFIG  := signoff/oleslope.toml
CORNER  ?= tt

.PHONY: all build sim tests test crossings range clean

all: build

# Build the sequencer for d_cosim
build: build/seq.vvp

build/seq.vvp: rtl/oleslope_seq.sv sim/oleslope_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s oleslope_seq_cosim $^

# Run one mid-scale conversion
sim: build
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER) --at vin_fs=0.5

# Run the short tests of the benches' own measurements
tests: build
	tclsh tests/run_tests.tcl

# Run everything that CI runs
test: build tests
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
