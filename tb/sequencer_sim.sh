#!/usr/bin/env bash
# Sequencer benches and reset tests in Icarus
set -euo pipefail

work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work"
cells=$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v

# Read one count that a log must print
count() {
    grep -E "^$1 = [0-9]+$" "$2" | cut -d' ' -f3 | grep . || {
        echo "sequencer_sim: $2 printed no $1" >&2
        return 1
    }
}

# Compile and run the self-checking bench
echo "sequencer_sim: bench" >&2
iverilog -g2012 -Wall -o "$work/bench.vvp" rtl/sequencer.sv tb/sequencer_tb.sv
vvp -n "$work/bench.vvp" > "$work/bench.log"
grep -v '^failures = ' "$work/bench.log" >&2 || true
bench=$(count failures "$work/bench.log")

# Run the bench around the channel model
echo "sequencer_sim: bench around the channel model" >&2
iverilog -g2012 -Wall -o "$work/model.vvp" rtl/sequencer.sv rtl/model/*.sv tb/sequencer_model_tb.sv
vvp -n "$work/model.vvp" > "$work/model.log"
grep -v '^model_failures = ' "$work/model.log" >&2 || true
model=$(count model_failures "$work/model.log")

# Compile and run the reset test
echo "sequencer_sim: reset test" >&2
iverilog -g2012 -Wall -o "$work/reset.vvp" rtl/sequencer.sv tb/sequencer_reset_tb.sv
vvp -n "$work/reset.vvp" > "$work/reset.log"
grep -v '^reset_unknowns = ' "$work/reset.log" >&2 || true
reset=$(count reset_unknowns "$work/reset.log")

# Synthesize with the flow's own settings
SEQUENCER_FLOW_DIR=$work/synth bash flow/sequencer.sh synth
netlist=$work/synth/results/ihp-sg13g2/sequencer/base/1_2_yosys.v
python3 tb/power_up.py "$netlist" "$work/power_up.svh"
registers=$(grep -E '^localparam int PowerUpRegisters = [0-9]+;$' "$work/power_up.svh" | tr -dc '0-9')

# Run the reset test on the netlist once for every power-up state of the registers without reset
echo "sequencer_sim: reset test on the synthesized netlist" >&2
iverilog -g2012 -Wall -Wno-timescale -DGATE_LEVEL -I "$work" -o "$work/gate_reset.vvp" \
    tb/sequencer_reset_tb.sv "$netlist" "$cells" 2> "$work/gate_compile.log" || {
    cat "$work/gate_compile.log" >&2
    exit 1
}
gate=0
for ((state = 0; state < 1 << registers; state++)); do
    bits=""
    for ((bit = registers - 1; bit >= 0; bit--)); do bits+=$(((state >> bit) & 1)); done
    vvp -n "$work/gate_reset.vvp" +power_up="$bits" > "$work/gate_reset_$state.log"
    grep -v '^reset_unknowns = ' "$work/gate_reset_$state.log" >&2 || true
    unknowns=$(count reset_unknowns "$work/gate_reset_$state.log")
    gate=$((gate + unknowns))
done

echo "bench_failures = $bench"
echo "model_failures = $model"
echo "failures = $((bench + model))"
echo "gate_reset_unknowns = $gate"
echo "reset_unknowns = $((reset + gate))"
