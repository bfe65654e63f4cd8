# Binas SAR logic, stock flow settings

export DESIGN_NAME = binas_sar
export DESIGN_NICKNAME = binas_sar
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(BINAS_ROOT)/build/logic/binas_sar_hd.v
export SDC_FILE = $(BINAS_ROOT)/flow/binas_sar.sdc

# Load one corner a session, named by flow/run.sh
export CORNERS = $(BINAS_CORNER)
export $(shell echo $(BINAS_CORNER) | tr a-z A-Z)_LIB_FILES = $(BINAS_LIB)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export NUM_CORES = 2

# Keep the delay cells, skip the clock trees, leave the ports to the kit buffers outside
export PRE_FLOORPLAN_TCL = $(BINAS_ROOT)/flow/keep_delays.tcl
export PRE_CTS_TCL = $(BINAS_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(BINAS_ROOT)/flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export DONT_BUFFER_PORTS = 1
export BINAS_SDC = $(BINAS_ROOT)/flow/binas_sar.sdc
export BINAS_LOADS ?= $(BINAS_ROOT)/flow/loads.tcl
