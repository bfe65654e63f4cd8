# Binas build and checks

CORNER ?= tt
MODE ?= fast
SPD_fast := 1
SPD_slow := 0
SPD := $(SPD_$(MODE))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
RTL := rtl/binas_sar.sv rtl/binas_cosim.sv

.PHONY: all cosim gates model sim fit model-sndr dnl test check clean cdac-gds drc lvs pex cdac-png crossings reference

all: cosim gates model cdac-gds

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

# Gate view of the logic for the power bench
gates: build/logic/binas_logic_gates.spice

build/logic/binas_sar.json: rtl/binas_sar.sv synth/binas_sar.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c synth/binas_sar.tcl
	# A latch and an and2 mapped in place of the kit clock gate would pass the netlist, so count the cells
	@grep -Eq '^ +10 +[0-9.]+ +sky130_fd_sc_hd__dlclkp_1$$' build/logic/binas_sar.stat \
		|| (echo "binas_sar.stat: expected 10 sky130_fd_sc_hd__dlclkp_1 cells"; exit 1)

build/logic/binas_logic_gates.spice: build/logic/binas_sar.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $@

# One conversion run at a corner
sim: all
	@test -n "$(SPD)" || (echo "MODE is fast or slow"; exit 2)
	signoff sim signoff/binas.toml staircase --corner $(CORNER) --at spd=$(SPD)

# Sine fit of 64 conversions
fit: all
	signoff sim signoff/binas.toml sine64 --corner $(CORNER)

# Model SNDR at CORNER, and its sine-histogram DNL and INL, from the model bench on SAMPLES
# mismatch samples (signoff takes two or more)
SAMPLES ?= 2

model-sndr: all
	signoff sim signoff/binas.toml model --corner $(CORNER) --samples $(SAMPLES) --out build/model_sndr
	@grep -H "^sndr_db\|^offset_lsb\|^gain_error_pct" build/model_sndr/spec/model/*/command.log

dnl: all
	signoff sim signoff/binas.toml model --corner $(CORNER) --samples $(SAMPLES) --out build/model_dnl
	@grep -H "^dnl_lsb\|^inl_lsb\|^missing_codes" build/model_dnl/spec/model/*/command.log

# Drawn CDAC array and its checks
PYTHON_EXE ?= python3
CDAC := signoff/binas_cdac.toml

cdac-gds: build/gds/binas_cdac.gds

build/gds/binas_cdac.gds: layout/cdac.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/cdac.py $@

# Picture of the drawn array
cdac-png: doc/cdac_layout.png

doc/cdac_layout.png: build/gds/binas_cdac.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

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
	status=0; \
	signoff sim crossings/binas_crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) -j $(CORES) --out build/crossings || status=1; \
	echo "settling at ss_cold_hv with the window that the ring leaves"; \
	signoff sim crossings/binas_crossings.toml settling --corner ss_cold_hv --at window=1.35e-9 --out build/crossings_settling || status=1; \
	exit $$status

# The DC staircase at tighter tolerance and the power bench at a 0.05 ns step cap, in both modes at
# tt, outside CI; the staircase codes go to build/reference/spec/staircase_reference/*/post.log
reference: all
	status=0; \
	signoff sim reference/binas_reference.toml staircase_reference --corner tt --at spd=0,1 --samples 0 -j 2 --out build/reference || status=1; \
	signoff sim reference/binas_reference.toml power --corner tt --at spd=0,1 --at power_cap=5e-11 --samples 0 -j 2 --out build/reference_power || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

check: all test
	signoff run signoff/binas.toml
	signoff run $(CDAC)

clean:
	rm -rf build
