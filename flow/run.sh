#!/bin/bash
# Binas SAR logic through the stock flow
set -euo pipefail

root=$(pwd)
work=${FLOW_WORK:-$root/build/flow}
export BINAS_LOADS=${BINAS_LOADS:-$root/flow/loads.tcl}
flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BINAS_ROOT="$root" "$@"
}

# Start from the synthesized netlist
test -f build/logic/binas_sar_hd.v || { echo "flow: build/logic/binas_sar_hd.v is missing (make gates)"; exit 1; }
rm -rf "$work"
mkdir -p "$work"

# Place, build the clock tree and route
echo "flow: placing and routing binas_sar"
flow_make > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: the stock flow failed"; exit 1; }

# Time the routed netlist one corner at a time
results=$work/results/sky130hd/binas_sar/base
for corner in ss_cold ff_hot; do
    echo "flow: timing $corner"
    CORNER=$corner RESULTS=$results REPORT="$work/$corner" BINAS_ROOT="$root" openroad -no_init -no_splash -threads 2 -exit flow/report.tcl \
        > "$work/$corner.log" 2>&1 || { tail -20 "$work/$corner.log"; echo "flow: timing at $corner failed"; exit 1; }
done
echo "flow: done"

# Write the routed delays for the converter benches
RESULTS=$results DELAYS="$work/routed_delays.spice" BINAS_ROOT="$root" openroad -no_init -no_splash -exit flow/delays.tcl \
    || { echo "flow: the routed delays failed"; exit 1; }
