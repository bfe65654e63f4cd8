#!/bin/bash
# Binas SAR logic flow bench
set -euo pipefail

# Load the ports with the pins of this circuit
python3 flow/loads.py "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/loads.tcl"

# Place, route and time the logic with those loads
FLOW_WORK="$SIGNOFF_DIR/flow" BINAS_LOADS="$SIGNOFF_DIR/loads.tcl" flow/run.sh
python3 flow/figures.py "$SIGNOFF_DIR/flow"
