#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus
set -euo pipefail

work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work"

# Compile and run the self-checking bench
echo "sequencer_sim: bench" >&2
iverilog -g2012 -Wall -o "$work/bench.vvp" rtl/sequencer.sv tb/sequencer_tb.sv
vvp -n "$work/bench.vvp" > "$work/bench.log"
grep -v '^failures = ' "$work/bench.log" >&2 || true
bench=$(grep -E '^failures = [0-9]+$' "$work/bench.log") || { echo "sequencer_sim: the bench printed no failure count" >&2; exit 1; }

# Compile and run the reset test
echo "sequencer_sim: reset test" >&2
iverilog -g2012 -Wall -o "$work/reset.vvp" rtl/sequencer.sv tb/sequencer_reset_tb.sv
vvp -n "$work/reset.vvp" > "$work/reset.log"
grep -v '^reset_unknowns = ' "$work/reset.log" >&2 || true
reset=$(grep -E '^reset_unknowns = [0-9]+$' "$work/reset.log") || { echo "sequencer_sim: the reset test printed no count" >&2; exit 1; }

echo "$bench"
echo "$reset"
