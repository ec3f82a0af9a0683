# Brace-Rate build and run targets

SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists cosim layout latchup layout_plot plots channel bench drive_phase crossings test clean

all: netlists cosim layout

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

# Draw the CSA core in one Magic run; a Tcl error there still exits 0, so check that every GDS was written
DRAWN_CELLS := csa cmfb
LAYOUTS := $(DRAWN_CELLS:%=build/layout/%.gds) build/layout/csa_core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/csa_core.tcl
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	$(MAGIC) layout/csa_core.tcl </dev/null >build/layout/magic.log 2>&1
	@for gds in $(LAYOUTS); do \
	  if [ ! -s $$gds ]; then tail -20 build/layout/magic.log; echo "layout: $$gds was not written"; exit 1; fi; \
	done

# Latch-up distance of every drawn cell (LU.a and LU.b per part), which sign-off's drawn checks leave out
latchup: $(LAYOUTS)
	@status=0; for cell in $(DRAWN_CELLS); do \
	  /usr/bin/python3 scripts/latchup.py build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

# Picture of the drawn core for the documents
layout_plot: doc/plots/csa_core.png

doc/plots/csa_core.png: build/layout/csa_core.gds scripts/plot_layout.py
	@mkdir -p doc/plots
	/usr/bin/python3 scripts/plot_layout.py $< $@

# Datasheet plots from the records of a sign-off run, for example a clone's after .ci/run
SIGNOFF_RUN ?= build/signoff
plots: layout_plot
	/usr/bin/python3 scripts/datasheet_plots.py $(SIGNOFF_RUN)/brace_rate/spec doc/plots $(SIGNOFF_RUN)/csa_core/spec

# Run the whole channel at the typical corner, showing the command's progress as its decks start and end
CHANNEL_OUT := build/signoff/channel
channel: all
	@rm -rf $(CHANNEL_OUT)
	@echo "signoff sim signoff/brace_rate.toml channel --corner tt --out $(CHANNEL_OUT)"
	@signoff sim signoff/brace_rate.toml channel --corner tt --out $(CHANNEL_OUT) >build/channel_summary.txt 2>&1 & sim=$$!; \
	  tail -n +1 -F --pid=$$sim $(CHANNEL_OUT)/spec/channel/tt/command.log 2>/dev/null & follow=$$!; \
	  wait $$sim; status=$$?; wait $$follow; cat build/channel_summary.txt; exit $$status

# Run one bench at one corner, for example make bench BENCH=csa_loop CORNER=ss_1p08V_m10C
BENCH ?= csa_loop
CORNER ?= tt
bench: all
	signoff sim signoff/brace_rate.toml $(BENCH) --corner $(CORNER)

# Paths in a record are kept relative to the project, so no record names this machine
RECORD_PATHS = sed 's|$(CURDIR)/||g'

# Commit that a record comes from, for its first line
RECORD_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!records' || echo ' with uncommitted changes')

# Sweep the clock phase at tt, too long for CI, and record the quadrature null, failures included
drive_phase: all
	@mkdir -p records
	@set -o pipefail; { \
	  echo "# Made by make drive_phase from commit $(RECORD_COMMIT)"; \
	  echo "# signoff sim sweeps/brace_rate.toml drive_phase --corner tt -j 4, then scripts/phase_null.py"; \
	  signoff sim sweeps/brace_rate.toml drive_phase --corner tt -j 4 --out build/signoff/drive_phase 2>&1 && \
	  python3 scripts/phase_null.py build/signoff/drive_phase/spec/values.csv 2>&1; \
	} | $(RECORD_PATHS) | tee records/drive_phase.txt

# Block benches for the crossed corners, one a line
CROSSING_BENCHES += sensor
CROSSING_BENCHES += csa_loop
CROSSING_BENCHES += csa_cm
CROSSING_BENCHES += noise
CROSSING_BENCHES += integrator_loop
CROSSING_BENCHES += range
CROSSING_BENCHES += notch_loop
CROSSING_BENCHES += notch_block
CROSSING_BENCHES += qcomp
CROSSING_CORNERS := ss_1p32V_90C,ff_1p08V_m10C,ff_1p08V_90C,ff_1p32V_90C_rc_wcs,ss_1p08V_m10C_rc_bcs

# Run each block bench once at every crossed corner and record all of it, failures included.
# Benches run one after another and signoff runs two corners at a time, to keep to two ngspice processes.
crossings: all
	@mkdir -p records
	@set -o pipefail; { \
	  echo "# Made by make crossings from commit $(RECORD_COMMIT)"; \
	  echo "# signoff sim sweeps/crossings.toml BENCH --corner $(CROSSING_CORNERS) --samples 0 -j 2"; \
	  failed=""; \
	  for bench in $(CROSSING_BENCHES); do \
	    echo; echo "## $$bench"; \
	    signoff sim sweeps/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	      --out build/signoff/crossings/$$bench 2>&1 || failed="$$failed $$bench"; \
	    cat build/signoff/crossings/$$bench/spec/table.md 2>&1 || failed="$$failed $$bench(table)"; \
	    python3 scripts/cpu_table.py --corners build/signoff/crossings/$$bench/spec 2>&1 || failed="$$failed $$bench(cpu)"; \
	  done; \
	  echo; \
	  if [ -n "$$failed" ]; then echo "crossings: FAILED:$$failed"; exit 1; fi; \
	  echo "crossings: every bench ran and met every row at every crossed corner"; \
	} 2>&1 | $(RECORD_PATHS) | tee records/crossings.txt

# Run the measurement tests
test:
	python3 -m pytest -q tests

clean:
	rm -rf build
