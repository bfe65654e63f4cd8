# Binas build and checks

CORNER ?= tt
MODE ?= fast
SPD_fast := 1
SPD_slow := 0
SPD := $(SPD_$(MODE))

# Check the variables before anything is built or emptied
CORNERS := tt ss_cold ff_hot
ifneq ($(words $(CORNER)),1)
$(error CORNER is "$(CORNER)"; give one of $(CORNERS))
endif
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error CORNER is "$(CORNER)"; give one of $(CORNERS))
endif
ifeq ($(SPD),)
$(error MODE is "$(MODE)"; give fast or slow)
endif
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/*.lib),)
$(error PDK_ROOT is "$(PDK_ROOT)", which holds no sky130A kit; set PDK_ROOT to the kit's folder)
endif
endif
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
RTL := rtl/binas_sar.sv rtl/binas_cosim.sv

.PHONY: all cosim gates flow delays flow-loads logic model sim fit model-sndr dnl test check clean cdac-gds drc lvs pex cdac-png crossings reference datasheet plots

all: cosim gates delays model cdac-gds

# Co-simulated logic for d_cosim
cosim: build/cosim/binas_cosim.so

build/cosim/binas_cosim.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	# vlnggen names its library after a .v source, and these are .sv, so it writes .so
	mv build/cosim/.so $@

# Real-number model and its record driver, built with Verilator
MODEL_SOURCES := rtl/binas_sar.sv model/binas_model.sv model/binas_model_run.sv

model: build/model/binas_model_run

build/model/binas_model_run: $(MODEL_SOURCES)
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing --timescale 1ns/1ps -O3 -Wno-ZERODLY --top-module binas_model_run \
		-Mdir build/model/obj -o binas_model_run --x-assign fast --x-initial fast -CFLAGS -O3 -MAKEFLAGS OPT_FAST=-O2 $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| (cat build/model/verilator.log; exit 1)
	cp build/model/obj/binas_model_run $@

# Synthesis of the logic
build/logic/binas_sar.json: rtl/binas_sar.sv synth/binas_sar.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c synth/binas_sar.tcl
	# Gates that synthesis mapped on its own in place of the kit's would pass the netlist, so count
	# the kit instances of the eleven clock gates: nine or2_0 for D8 to D0, and the latch gates of
	# D9 and of the result
	@test "$$(grep -Ec '^ +sky130_fd_sc_hd__or2_0 .*\.g_high\.kit_gate ' build/logic/binas_sar_yosys.v)" = 9 \
		|| (echo "binas_sar_yosys.v: expected 9 clock gates of sky130_fd_sc_hd__or2_0"; exit 1)
	@test "$$(grep -Ec '^ +sky130_fd_sc_hd__dlclkp_1 .*\.g_low\.kit_gate ' build/logic/binas_sar_yosys.v)" = 2 \
		|| (echo "binas_sar_yosys.v: expected 2 clock gates of sky130_fd_sc_hd__dlclkp_1"; exit 1)

# Icarus's SDF reader takes a dot in an instance name for a scope, so the netlist for the flow has plain names
build/logic/binas_sar_hd.v: build/logic/binas_sar.json synth/plain_names.py
	$(PYTHON) synth/plain_names.py build/logic/binas_sar_yosys.v $@

# Placed and routed logic, timed at the slow and fast corners
ROUTED := build/flow/results/sky130hd/binas_sar/base/6_final.v
FLOW_FILES := flow/run.sh flow/config.mk flow/binas_sar.sdc flow/loads.tcl flow/report.tcl flow/delays.tcl flow/keep_delays.tcl flow/pre_cts.tcl flow/post_cts.tcl

flow: build/flow/ff_hot.sdf

build/flow/ff_hot.sdf: build/logic/binas_sar_hd.v $(FLOW_FILES)
	flow/run.sh

# Routed arrivals at the ports for the converter benches, written by flow/run.sh
delays: build/flow/routed_delays.spice

build/flow/routed_delays.spice: build/flow/ff_hot.sdf
	@test -f $@ || (echo "delays: flow/run.sh wrote no $@"; exit 1)

# Output loads of the logic from the schematics at tt (flow/loads.tcl is committed)
flow-loads:
	mkdir -p build/flow-loads
	printf '* tt\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8 vrefp=1.2 vrefn=0.4 vcm=0.8\n' > build/flow-loads/header.spice
	cat spice/binas_driver.spice spice/binas_clock.spice spice/binas_ring.spice > build/flow-loads/schematic_tt.spice
	$(PYTHON) flow/loads.py build/flow-loads/header.spice build/flow-loads/schematic_tt.spice flow/loads.tcl

# Gate view of the routed logic for the power, capture and start-up benches, with the list of its
# decision flip-flops that the start-up bench probes
gates: build/logic/binas_logic_gates.spice build/logic/binas_logic_probes.spice

build/logic/binas_routed.json: build/flow/ff_hot.sdf synth/routed_json.tcl
	LIBERTY=$(LIBERTY) ROUTED=$(ROUTED) JSON=$@ TMPDIR=/tmp yosys -q -l build/logic/routed.log -c synth/routed_json.tcl

# Each kit cell as Magic extracts it from the kit's layout, and each routed net's extracted wiring
build/logic/kit_cells.spice: build/logic/binas_routed.json scripts/kit_cells.py
	$(PYTHON) scripts/kit_cells.py $< $@

build/logic/binas_logic_gates.spice: build/logic/binas_routed.json build/logic/kit_cells.spice scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< build/flow/results/sky130hd/binas_sar/base/6_final.spef $@

# Written beside the gate view by the same command
build/logic/binas_logic_probes.spice: build/logic/binas_logic_gates.spice
	@test -f $@ || (echo "$@ is missing: scripts/logic_spice.py writes it with the gate view"; exit 1)

# Logic bench and reset test, then the flow, through signoff so that the model takes this circuit's
# parameters and a missed row stops make
logic: gates cdac-gds
	signoff sim signoff/binas.toml logic flow --out build/logic_signoff

# Print a line a minute while a long run goes on
# signoff prints each run's rows only when the run ends, and a sine run takes 20 minutes or more.
TICK = ( trap 'kill $$pause 2>/dev/null; exit 0' TERM; n=0; while :; do sleep 60 & pause=$$!; wait $$pause; n=$$((n + 1)); echo "$@: still running after $$n min"; done ) & tick=$$!; trap "kill $$tick" EXIT;

# The DC staircase at a corner, with the mismatch samples that its rows ask for (SAMPLES=0 for none)
SAMPLES ?=
SIM_SAMPLES := $(if $(SAMPLES),--samples $(SAMPLES))

sim: all
	@echo "sim: staircase at $(CORNER) in $(MODE) mode, about 10 minutes a run"
	@$(TICK) signoff sim signoff/binas.toml staircase --corner $(CORNER) --at spd=$(SPD) $(SIM_SAMPLES)

# Sine fit of 64 conversions
fit: all
	@echo "fit: sine64 at $(CORNER) in $(MODE) mode, about 20 minutes in fast mode and ten times that in slow mode"
	@$(TICK) signoff sim signoff/binas.toml sine64 --corner $(CORNER) --at spd=$(SPD)

# Model SNDR at CORNER, and its sine-histogram DNL and INL, from the model bench on SAMPLES
# mismatch samples (two unless set; signoff takes two or more)
# The model's low-power timing is not measured yet (design review, Review of the third build,
# R25), so these stop in slow mode.
MODEL_SAMPLES := $(or $(SAMPLES),2)

model-sndr: all
	@test "$(MODE)" = fast || (echo "model-sndr: the model runs in fast mode only until its low-power timing is measured"; exit 2)
	@echo "model-sndr: model bench at $(CORNER), $(MODEL_SAMPLES) samples"
	@$(TICK) signoff sim signoff/binas.toml model --corner $(CORNER) --samples $(MODEL_SAMPLES) --out build/model_sndr
	@grep -H "^sndr_db\|^offset_lsb\|^gain_error_pct" build/model_sndr/spec/model/*/command.log

dnl: all
	@test "$(MODE)" = fast || (echo "dnl: the model runs in fast mode only until its low-power timing is measured"; exit 2)
	@echo "dnl: model bench at $(CORNER), $(MODEL_SAMPLES) samples"
	@$(TICK) signoff sim signoff/binas.toml model --corner $(CORNER) --samples $(MODEL_SAMPLES) --out build/model_dnl
	@grep -H "^dnl_lsb\|^inl_lsb\|^missing_codes" build/model_dnl/spec/model/*/command.log

# Drawn CDAC array and its checks
PYTHON_EXE ?= python3
CDAC := signoff/binas_cdac.toml

cdac-gds: build/gds/binas_cdac.gds

build/gds/binas_cdac.gds: layout/cdac.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/cdac.py $@

# Picture of the drawn array, with Python 3 that has both klayout and matplotlib
cdac-png: doc/cdac_layout.png

doc/cdac_layout.png: build/gds/binas_cdac.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

drc: cdac-gds
	signoff run $(CDAC) --only drc

lvs: cdac-gds
	signoff run $(CDAC) --only lvs

pex: cdac-gds
	signoff run $(CDAC) --only pex

# Block benches at the crossings, outside CI
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_rlow,ff_hot_rhigh
BLOCK_BENCHES := bootstrap clock comparator ring capture settling decap comparator_offset comparator_noise
CORES ?= 3

crossings:
	signoff sim crossings/binas_crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) -j $(CORES) --out build/crossings

# The DC staircase at tighter tolerance and the power bench at a 0.05 ns step cap, in both modes at
# tt, outside CI; the staircase codes go to build/reference/spec/staircase_reference/*/post.log
reference: all
	status=0; \
	signoff sim reference/binas_reference.toml staircase_reference --corner tt --at spd=0,1 --samples 0 -j 2 --out build/reference || status=1; \
	signoff sim reference/binas_reference.toml power --corner tt --at spd=0,1 --at power_cap=5e-11 --samples 0 -j 2 --out build/reference_power || status=1; \
	exit $$status

# Datasheet and plots from the sign-off run in SIGNOFF_DIR, named by RUN
RUN ?=
SIGNOFF_DIR ?= build/signoff

datasheet:
	@test -n "$(RUN)" || (echo 'RUN names the sign-off run, for example RUN="clean-clone CI run of commit abc1234"'; exit 2)
	$(PYTHON) -m binas.datasheet --run "$(RUN)" --signoff $(SIGNOFF_DIR) --out doc/datasheet.md --readme README.md

# Needs matplotlib, which CI does not install
plots:
	@test -n "$(RUN)" || (echo 'RUN names the sign-off run, for example RUN="clean-clone CI run of commit abc1234"'; exit 2)
	$(PYTHON) -m binas.plots --run "$(RUN)" --signoff $(SIGNOFF_DIR) --out doc

test: model
	$(PYTHON) -m pytest -q tests

# Build the four parts side by side, then test and sign off
check:
	$(MAKE) -j4 all
	$(MAKE) test
	signoff run signoff/binas.toml
	signoff run $(CDAC)

clean:
	rm -rf build
