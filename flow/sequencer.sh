#!/usr/bin/env bash
# Sequencer flow to sg13g2_stdcell
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SEQUENCER_FLOW_DIR:-${SIGNOFF_DIR:-build/sequencer_flow}}")
target=${1:-route}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
mkdir -p "$work"

# Run the stock flow in the work folder, on two threads
run_flow() {
    echo "sequencer_flow: make $1 in $work" >&2
    ( cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 "$1" ) > "$work/make_$1.log" 2>&1 || {
        tail -n 30 "$work/make_$1.log" >&2
        echo "sequencer_flow: make $1 failed" >&2
        return 1
    }
}

if [ "$target" = synth ]; then
    run_flow synth
    exit 0
fi
run_flow finish

# Time the routed design at each corner and write its delays
for corner in slow fast; do
    echo "sequencer_flow: timing at the $corner corner" >&2
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    SEQUENCER_CORNER=$corner SEQUENCER_RESULTS=$results SEQUENCER_LIBERTY=$liberty \
    SEQUENCER_SDC=$root/flow/constraint.sdc SEQUENCER_SDF=$work/sequencer_$corner.sdf \
    TECH_LEF=$platform/lef/sg13g2_tech.lef SC_LEF=$platform/lef/sg13g2_stdcell.lef \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "sequencer_flow: timing at the $corner corner failed" >&2
        exit 1
    }
done

# Read the figures before anything else can fail
python3 "$root/flow/flow_figures.py" "$work/sta_slow.log" "$work/sta_fast.log" "$logs/5_2_route.log" "$results/6_final.v" > "$work/figures.txt"

# Icarus reads only && in a COND, and no min::max pair in the header, so rewrite both
glitch=$work/glitch
mkdir -p "$glitch"
for corner in slow fast; do
    sed -E '/^ *\((VOLTAGE|PROCESS|TEMPERATURE) /d; /\(COND/ s/ & / \&\& /g' \
        "$work/sequencer_$corner.sdf" > "$glitch/sequencer_$corner.sdf"
done

# Release rst_n across the hand-over with the routed delays
echo "sequencer_flow: glitch test on the routed netlist" >&2
python3 "$root/tb/power_up.py" "$results/6_final.v" "$glitch/power_up.svh"
iverilog -g2012 -gspecify -ginterconnect -Wno-timescale -I "$glitch" -o "$glitch/glitch.vvp" \
    "$root/tb/sequencer_glitch_tb.sv" "$results/6_final.v" "$platform/verilog/sg13g2_stdcell.v" \
    > "$glitch/compile.log" 2>&1 || { tail -n 20 "$glitch/compile.log" >&2; exit 1; }
glitches=0
for corner in slow fast; do
    vvp -n "$glitch/glitch.vvp" +sdf="$glitch/sequencer_$corner.sdf" > "$glitch/glitch_$corner.log" 2>&1 || {
        tail -n 20 "$glitch/glitch_$corner.log" >&2
        echo "sequencer_flow: glitch test with the $corner delays failed" >&2
        exit 1
    }
    if grep -q "SDF ERROR" "$glitch/glitch_$corner.log"; then
        grep "SDF ERROR" "$glitch/glitch_$corner.log" | head -n 5 >&2
        echo "sequencer_flow: Icarus could not read the $corner delays" >&2
        exit 1
    fi
    grep -E "^(glitch|unknown|sequencer_glitch_tb)" "$glitch/glitch_$corner.log" | grep -v -E " = " >&2 || true
    for count in glitch_pulses glitch_unknowns; do
        value=$(grep -E "^$count = [0-9]+$" "$glitch/glitch_$corner.log" | cut -d' ' -f3) || {
            echo "sequencer_flow: the glitch test printed no $count with the $corner delays" >&2
            exit 1
        }
        echo "sequencer_flow: $count = $value with the $corner delays" >&2
        glitches=$((glitches + value))
    done
done

# Figures, with the CPU time of everything run here
cat "$work/figures.txt"
echo "glitches = $glitches"
times > "$work/times.txt"
cpu=$(tail -n 1 "$work/times.txt" | awk '{ split($1, user, /[ms]/); split($2, kernel, /[ms]/); print 60 * (user[1] + kernel[1]) + user[2] + kernel[2] }')
echo "sequencer_flow: $cpu s of CPU time" >&2
