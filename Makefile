# Brace-Rate build and run targets

SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists cosim clean

all: netlists cosim

cosim: build/sequencer/sequencer.vvp

# Compile the sequencer for d_cosim
build/sequencer/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/sequencer
	iverilog -g2012 -Wall -o $@ $<

netlists: $(NETLISTS)

# Netlist one leaf cell; xschem leaves a file even when a symbol is missing, so check for that
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< </dev/null >/dev/null
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

clean:
	rm -rf build
