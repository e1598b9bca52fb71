# oleslope build and test

SIGNOFF ?= signoff
CONFIG  := signoff/oleslope.toml
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout layout-plot sim tests test range ripple-sweep ripple-rows comparator-mismatch crossings mismatch-split linearity flow datasheet clean

all: build

# Build the sequencer for d_cosim and the core's layout
build: build/seq.vvp layout

build/seq.vvp: rtl/oleslope_seq.sv sim/oleslope_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s oleslope_seq_cosim $^

# Draw the core in Magic, every time, because a fault patches the script
# Magic can end a failed script without an error status, so a GDS must be written anew.
layout:
	mkdir -p build/gds
	rm -f build/gds/oleslope_core.gds
	cd build/gds && $(MAGIC) ../../layout/oleslope_core.tcl < /dev/null
	test -s build/gds/oleslope_core.gds

# Plot the core's layout for the documentation
layout-plot: layout
	klayout -zz -r layout/plot_core.py -rd gds=build/gds/oleslope_core.gds -rd png=doc/oleslope_core.png

# Run one mid-scale conversion
sim: build
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER) --samples 0 --at vin_fs=0.5

# Run out-of-range frames, each followed by a mid-scale frame (outside CI)
range: build
	$(SIGNOFF) sim $(CONFIG) range --corner tt --samples 0 --at vin_first_fs=-0.2 --out build/range/under
	$(SIGNOFF) sim $(CONFIG) range --corner tt --samples 0 --at vin_first_fs=1.2 --out build/range/over
	$(SIGNOFF) sim $(CONFIG) range --corner ss_cold --samples 0 --at vin_first_fs=-2 --out build/range/zero

# Run the ripple at every 62.5 ns of its 1 us period, at mid-scale and 0.4 LSB below it (outside CI)
# Each run's four rippled frames meet the ripple at its delay and 750, 500 and 250 ns later,
# so four delays cover the sixteen phases.
RIPPLE_DELAYS := 0,62.5,125,187.5
ripple-sweep: build
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) ripple --corner $$corner --samples 0 --at ripple_delay_ns=$(RIPPLE_DELAYS) \
	        --out build/ripple-sweep/$$corner || exit 1; \
	done

# Run the ripple rows that CI has no time for, in chop mode (outside CI)
# Edges ending 62.5 and 125 ns before PHI_CZ ends, on the clock-1 flip with PHI_CHOP high,
# 5 ns before a strobe, and with VIN 0.4 LSB below mid-scale.
ripple-rows: build
	status=0; \
	$(SIGNOFF) sim $(CONFIG) ripple --corner tt,ss_cold --samples 0 --at ripple_delay_ns=682.5,120,245,115 -j $(JOBS) \
	    --out build/ripple-rows/edges || status=1; \
	$(SIGNOFF) sim $(CONFIG) ripple --corner ss_cold --samples 0 --at ripple_delay_ns=125 --at vin_fs=0.4984375 \
	    --out build/ripple-rows/offset || status=1; \
	exit $$status

# Run the comparator's zeroed offset over the 30 fixed-seed samples (outside CI)
comparator-mismatch: build
	$(SIGNOFF) sim $(CONFIG) comparator_zero --corner tt --samples 30 -j $(JOBS) --out build/comparator-mismatch

# Run each block's shortest bench at the crossing corners, the OTA in both chopper states (outside CI)
# Every command runs even after a row misses, and the target fails at the end if any did.
JOBS ?= 2
CROSSINGS := ff_low_hot,ss_hot,ff_cold,tt_high,tt_low
crossings: build
	status=0; \
	$(SIGNOFF) sim sweeps/crossings.toml reference comparator comparator_zero switch --corner $(CROSSINGS) \
	    -j $(JOBS) --samples 0 --out build/crossings/blocks || status=1; \
	$(SIGNOFF) sim sweeps/crossings.toml ota rz leakage --corner $(CROSSINGS) -j $(JOBS) --samples 0 --at chop=0,1 \
	    --out build/crossings/chopper || status=1; \
	$(SIGNOFF) sim sweeps/crossings.toml startup --corner $(CROSSINGS) -j $(JOBS) --at ramp_s=1e-6,1e-2 \
	    --out build/crossings/startup || status=1; \
	$(SIGNOFF) sim sweeps/crossings.toml conversion --corner $(CROSSINGS) -j $(JOBS) --samples 0 --at vin_fs=0.5 \
	    --out build/crossings/conversion || status=1; \
	exit $$status

# Run the OTA and comparator offsets over the mismatch set, and a second draw of 40 conversions (outside CI)
mismatch-split: build
	status=0; \
	$(SIGNOFF) sim sweeps/mismatch.toml ota_offset comparator_offset --corner tt --samples 30 -j $(JOBS) \
	    --out build/mismatch-split || status=1; \
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 40 --seed 7 -j $(JOBS) --at vin_fs=0.25 \
	    --out build/mismatch-split/second-draw || status=1; \
	exit $$status

# Run the model over every code at the three corners (outside CI)
linearity: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --at steps_per_code=32 --out build/linearity/run
	for corner in tt ss_cold ff_hot; do \
	    mkdir -p build/linearity/$$corner && \
	    cp build/linearity/run/spec/model/$$corner*/transfer.txt build/linearity/run/spec/model/$$corner*/linearity.txt \
	        build/linearity/$$corner/ || exit 1; \
	done

# Take the sequencer through the OpenROAD flow into build/flow
flow:
	tclsh benches/flow.tcl build/flow

# Write the datasheet from the last run of `make test`, with plots from simulations of its own
# ORIGIN names where that run was made, for the datasheet's header.
ORIGIN ?=
datasheet: build build/venv/matplotlib.stamp
	$(SIGNOFF) sim sweeps/plots.toml plot_crossing --corner tt --samples 0 --at ripple_mv=0,50 -j $(JOBS) \
	    --out build/plots/plot_crossing
	$(SIGNOFF) sim sweeps/plots.toml plot_loop --corner tt --samples 0 --out build/plots/plot_loop
	$(SIGNOFF) sim sweeps/plots.toml plot_startup --corner tt --samples 0 --out build/plots/plot_startup
	build/venv/bin/python doc/datasheet.py --origin "$(ORIGIN)"

# Install matplotlib for the datasheet's plots
build/venv/matplotlib.stamp:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet 'matplotlib>=3.6'
	touch $@

# Run the short tests of the benches' own measurements
tests: build
	tclsh tests/run_tests.tcl

# Run everything that CI runs, on every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: build tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
