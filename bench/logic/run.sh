#!/bin/bash
# Binas logic bench and reset test
set -euo pipefail

# Refuse to run outside signoff
# The model's defaults hold the logic's budget in its driver path, which the routed netlist would
# count twice, so the bench needs this circuit's parameters (make logic).
if [ -z "${SIGNOFF_NETLIST:-}" ] || [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_LOGIC_NS:-}" ]; then
    echo "logic: SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_LOGIC_NS are unset; run the bench with make logic"
    exit 1
fi

kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
routed=build/flow/results/sky130hd/binas_sar/base/6_final.v
work=${SIGNOFF_DIR:-build/logic/bench}
model_scope=logic_bench.adc.sar
mkdir -p "$work"
failures=0
unknowns=0

# Compile one bench, on the RTL or on the routed netlist
compile() {
    local name=$1 top=$2 view=$3 scope=$4
    shift 4
    if [ "$view" = rtl ]; then
        iverilog -g2012 -s "$top" -o "$work/$name.vvp" rtl/binas_sar.sv "$@"
    else
        iverilog -g2012 -gspecify -ginterconnect -s "$top" -DUNIT_DELAY=#0 -DSDF_SCOPE="$scope" -o "$work/$name.vvp" \
            -I "$kit" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$routed" "$@" 2> "$work/$name.compile.log" \
            || { cat "$work/$name.compile.log"; exit 1; }
    fi
}

# Run one bench and take its figure
simulate() {
    local name=$1 figure=$2 value
    shift 2
    echo "logic: running $name"
    vvp -n "$work/$name.vvp" "$@" > "$work/$name.log" 2>&1 || { tail -20 "$work/$name.log"; exit 1; }
    if grep -q 'SDF ERROR' "$work/$name.log"; then
        grep -m5 'SDF ERROR' "$work/$name.log"
        echo "logic: $name could not annotate its delays"
        exit 1
    fi
    value=$(sed -n "s/^$figure = \([0-9]*\)$/\1/p" "$work/$name.log")
    if [ -z "$value" ]; then
        tail -20 "$work/$name.log"
        echo "logic: $name printed no $figure"
        exit 1
    fi
    grep -E '^(logic_bench|reset_test):' "$work/$name.log" | grep -v 'outputs known' | tail -6 || true
    echo "logic: $name gave $figure = $value"
    echo "$value"  > "$work/$name.figure"
}

# Copy the delays for Icarus
# Its SDF reader finds no path for a wire that ends on a top-level port (those wires are under
# 0.5 ps) and has no typical value in the header, so both are left out of the copy.
for corner in ss_cold ff_hot; do
    test -f "build/flow/$corner.sdf" || { echo "logic: build/flow/$corner.sdf is missing (make flow)"; exit 1; }
    grep -v -E '^ *\((VOLTAGE|TEMPERATURE) |^ *\(INTERCONNECT [^ ]+ [^ .]+ \(' "build/flow/$corner.sdf" > "$work/$corner.sdf"
done

# Take the model's parameters from this circuit's blocks, devices silent
# The bench checks every code against the model's noiseless code. The RTL runs at signoff's
# corner, and each routed run at its own, from a header moved to that corner's entry of the
# limits file.
block_parameters() {
    local header=$1 logic=$2 temp=$3 folder=$4
    mkdir -p "$folder"
    python3 -c 'import sys; from binas import model
found = model.block_parameters(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]), float(sys.argv[5]), silent=True)
model.write_parameters(found, sys.argv[6])' \
        "$header" "$SIGNOFF_NETLIST" "$folder" "$logic" "$temp" "$folder/model.params"
}

echo "logic: simulating the blocks for the model's parameters at $SIGNOFF_CORNER"
block_parameters "$SIGNOFF_HEADER" "$SIGNOFF_LOGIC_NS" "$SIGNOFF_TEMP" "$work"
params=(+binas_params=$work/model.params +seed=${SIGNOFF_SEED:-1})

# Leave the logic's own delay to the routed netlist
# The model's path to the drivers is the routed arrival from ready to the driver control for the
# zero-delay RTL, and the routed netlist brings that whole path itself, so its runs take none.
for corner in ss_cold ff_hot; do
    mkdir -p "$work/$corner"
    python3 bench/logic/corner_header.py "$SIGNOFF_HEADER" "$corner" "$work/$corner/header.spice" > "$work/$corner.corner"
    logic=$(sed -n 's/^logic_ns = //p' "$work/$corner.corner")
    temp=$(sed -n 's/^temp = //p' "$work/$corner.corner")
    head -1 "$work/$corner.corner"
    echo "logic: simulating the blocks for the model's parameters at $corner"
    block_parameters "$work/$corner/header.spice" "$logic" "$temp" "$work/$corner"
    grep -q '^path_ns ' "$work/$corner/model.params" || { echo "logic: $work/$corner/model.params has no path_ns"; exit 1; }
    grep -v '^path_ns ' "$work/$corner/model.params" > "$work/$corner/routed.params"
    echo "path_ns = 0" >> "$work/$corner/routed.params"
    echo "logic: $corner leaves path_ns of $(sed -n 's/^path_ns = //p' "$work/$corner/model.params") ns to the routed netlist"
done

# Take EN's window around CLK's fall from the constraints
en_window=$(sed -n 's/^set en_window_ns \([0-9.]*\)$/\1/p' flow/binas_sar.sdc)
test -n "$en_window" || { echo "logic: flow/binas_sar.sdc sets no en_window_ns"; exit 1; }

# Reset test on the RTL and on the routed netlist at both corners
compile reset_rtl reset_test rtl "" bench/logic/reset_test.sv
simulate reset_rtl reset_unknowns
compile reset_routed reset_test routed reset_test.dut bench/logic/reset_test.sv
for corner in ss_cold ff_hot; do
    cp "$work/reset_routed.vvp" "$work/reset_$corner.vvp"
    simulate "reset_$corner" reset_unknowns +sdf=$work/$corner.sdf
done

# Logic bench around the model, on the RTL and on the routed netlist at both corners
# Each run takes the model of its own corner.
# The routed runs also require every DATA pin to settle 0.2 ns before DONE.
compile bench_rtl logic_bench rtl "" bench/logic/logic_bench.sv model/binas_model.sv
simulate bench_rtl failures "${params[@]}" +en_window_ns=$en_window
compile bench_routed logic_bench routed "$model_scope" bench/logic/logic_bench.sv model/binas_model.sv
for corner in ss_cold ff_hot; do
    cp "$work/bench_routed.vvp" "$work/bench_$corner.vvp"
    simulate "bench_$corner" failures +sdf=$work/$corner.sdf +setup_ns=0.2 +en_window_ns=$en_window \
        +binas_params=$work/$corner/routed.params +seed=${SIGNOFF_SEED:-1}
done

# Sum the figures
for name in reset_rtl reset_ss_cold reset_ff_hot; do
    unknowns=$((unknowns + $(cat "$work/$name.figure")))
done
for name in bench_rtl bench_ss_cold bench_ff_hot; do
    failures=$((failures + $(cat "$work/$name.figure")))
done
echo "reset_unknowns = $unknowns"
echo "failures = $failures"
