# Brace-Rate build and run targets

SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists cosim channel bench gain_trim zro test clean

all: netlists cosim

cosim: build/sequencer/sequencer.vvp

# Compile the sequencer for d_cosim
build/sequencer/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/sequencer
	iverilog -g2012 -Wall -o $@ $<

netlists: $(NETLISTS)

# Netlist one leaf cell; xschem leaves a file even when a symbol is missing, so check for that
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym xschem/symbols/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< </dev/null >/dev/null
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

# Run the whole channel at the typical corner
channel: all
	signoff sim signoff/brace_rate.toml channel --corner tt

# Run one bench at one corner, for example make bench BENCH=csa_loop CORNER=ss_1p08V_m10C
BENCH ?= csa_loop
CORNER ?= tt
bench: all
	signoff sim signoff/brace_rate.toml $(BENCH) --corner $(CORNER)

# Run a sweep that is too long for CI and record its result in records/
gain_trim zro: all
	@mkdir -p records
	{ echo "# Made by make $@, which ran signoff sim sweeps/brace_rate.toml $@"; \
	  signoff sim sweeps/brace_rate.toml $@ 2>&1; } | tee records/$@.txt

# Run the measurement tests
test:
	python3 -m pytest -q tests

clean:
	rm -rf build
