#!/bin/bash
# Binas SAR logic through the stock flow
set -euo pipefail

root=$(pwd)
work=${FLOW_WORK:-$root/build/flow}
export BINAS_LOADS=${BINAS_LOADS:-$root/flow/loads.tcl}
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Corners: Liberty, logic_ns, the earliest first ready after track falls, ready's shortest high and
# the decisions' lead on ready
# The first ready comes with the ring's first edge and the fastest decision (model_timing deck:
# 1.78, 1.12 and 0.88 ns after track at ss_cold, tt and ff_hot), taken about 10 % lower. Ready's
# high phase is at least 2.06, 1.45 and 0.92 ns (capture bench), also taken lower. outp and outn
# rise at least 0.227, 0.156 and 0.118 ns ahead of ready with the routed logic's loads (comparator
# bench). The constraints give the decisions only 0.14, 0.1 and 0.07 ns of that lead, so the flow
# holds each capture with the rest, 0.087, 0.056 and 0.048 ns, to spare (start-up bench).
declare -A liberty=([ss_cold]=sky130_fd_sc_hd__ss_n40C_1v60.lib [tt]=sky130_fd_sc_hd__tt_025C_1v80.lib [ff_hot]=sky130_fd_sc_hd__ff_100C_1v95.lib)
declare -A logic_ns=([ss_cold]=1.8 [tt]=0.9 [ff_hot]=0.6)
declare -A first_ready_ns=([ss_cold]=1.6 [tt]=1.0 [ff_hot]=0.8)
declare -A ready_high_ns=([ss_cold]=1.8 [tt]=1.3 [ff_hot]=0.85)
declare -A decision_lead_ns=([ss_cold]=0.14 [tt]=0.1 [ff_hot]=0.07)
corners="ss_cold tt ff_hot"

# Run the stock flow with one corner loaded
# The stock flow's make must not join a parallel build's jobserver, which breaks its steps, so it
# starts with MAKEFLAGS cleared.
flow_make() {
    local corner=$1
    shift
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL LOGIC_NS=${logic_ns[$corner]} FIRST_READY_NS=${first_ready_ns[$corner]} \
        READY_HIGH_NS=${ready_high_ns[$corner]} DECISION_LEAD_NS=${decision_lead_ns[$corner]} make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BINAS_ROOT="$root" \
        BINAS_CORNER="$corner" BINAS_LIB="$kit_lib/${liberty[$corner]}" "$@"
}

# Start from the synthesized netlist
test -f build/logic/binas_sar_hd.v || { echo "flow: build/logic/binas_sar_hd.v is missing (make gates)"; exit 1; }
rm -rf "$work"
mkdir -p "$work"

# Place, build the clock tree and route at the slow corner
# A session with both corners loaded mixes their delays and holds every corner to one bound, so
# the flow repairs at ss_cold, where the ready-to-driver path is longest against its bound.
echo "flow: placing and routing binas_sar at ss_cold"
flow_make ss_cold > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: the stock flow failed"; exit 1; }
results=$work/results/sky130hd/binas_sar/base

# Repeat the stock final report at the other corners
# Each runs in its own flow variant on a copy of the filled layout, with the committed
# constraints and that corner's bounds.
for corner in tt ff_hot; do
    echo "flow: final report at $corner"
    variant=$work/results/sky130hd/binas_sar/$corner
    mkdir -p "$variant"
    cp "$results/6_1_fill.odb" "$variant/6_1_fill.odb"
    cp flow/binas_sar.sdc "$variant/6_1_fill.sdc"
    flow_make "$corner" FLOW_VARIANT="$corner" do-6_report > "$work/final_$corner.log" 2>&1 \
        || { tail -40 "$work/final_$corner.log"; echo "flow: the final report at $corner failed"; exit 1; }
done

# Time the routed netlist one corner at a time
for corner in $corners; do
    echo "flow: timing $corner"
    CORNER=$corner LIBERTY=$kit_lib/${liberty[$corner]} LOGIC_NS=${logic_ns[$corner]} FIRST_READY_NS=${first_ready_ns[$corner]} \
        READY_HIGH_NS=${ready_high_ns[$corner]} DECISION_LEAD_NS=${decision_lead_ns[$corner]} \
        RESULTS=$results REPORT="$work/$corner" BINAS_ROOT="$root" \
        openroad -no_init -no_splash -threads 2 -exit flow/report.tcl \
        > "$work/$corner.log" 2>&1 || { tail -20 "$work/$corner.log"; echo "flow: timing at $corner failed"; exit 1; }
done

# Write the routed delays for the converter benches
# The delays script times each corner in its own session, with that corner's bounds.
for corner in $corners; do
    export "LOGIC_NS_$corner=${logic_ns[$corner]}" "FIRST_READY_NS_$corner=${first_ready_ns[$corner]}" \
        "READY_HIGH_NS_$corner=${ready_high_ns[$corner]}" "DECISION_LEAD_NS_$corner=${decision_lead_ns[$corner]}"
done
RESULTS=$results DELAYS="$work/routed_delays.spice" BINAS_ROOT="$root" openroad -no_init -no_splash -exit flow/delays.tcl \
    || { echo "flow: the routed delays failed"; exit 1; }
echo "flow: done"
