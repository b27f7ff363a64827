# atrium-pipe build and test

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all venv logic seq-sim seq-flow layout picture main bench cputime crossed trimwindow blocker450 curves noisestudy gainsteps gainchange test clean

all: venv logic layout main

# Python environment for the measurements and tests
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@echo "make: setting up $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Wake sequencer as kit standard cells, as SPICE and compiled for co-simulation
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

logic: build/rtl/rx_seq_cells.spice build/rtl/rx_seq.vvp build/rtl/atrium_rx_cells.spice

build/rtl/rx_seq.v build/rtl/rx_seq.json &: rtl/rx_seq.sv scripts/synth.tcl
	@echo "make: synthesising rx_seq"
	mkdir -p build/rtl
	OUT=build/rtl TMPDIR=/tmp yosys -q -c scripts/synth.tcl -l build/rtl/synth.log

# The cell netlist keeps the port order of spice/rx_seq.spice, because make swaps one for the other by name.
build/rtl/rx_seq_cells.spice: build/rtl/rx_seq.json scripts/netlist_spice.py spice/rx_seq.spice | venv
	$(PY) scripts/netlist_spice.py build/rtl/rx_seq.json $@ --name rx_seq_cells --match spice/rx_seq.spice

# The gate netlist runs on the kit's functional cell models, whose level-sensitive resets hold
# fast and ready from time zero, as the transistors do. d_cosim needs a timescale.
build/rtl/rx_seq.vvp: build/rtl/rx_seq.v
	@echo "make: compiling rx_seq for co-simulation"
	printf '`timescale 1ps/1ps\n' | cat - build/rtl/rx_seq.v > build/rtl/rx_seq_timed.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I $(KIT_VERILOG) -o $@ \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v build/rtl/rx_seq_timed.v

# The macro with the sequencer as kit transistors, for testbenches that run two analyses,
# because d_cosim cannot start its co-simulation a second time in one ngspice run
build/rtl/atrium_rx_cells.spice: spice/atrium_rx.spice
	mkdir -p build/rtl
	sed -e '1s/.*/* atrium-pipe receiver macro, sequencer as transistors, written by make from spice\/atrium_rx.spice/' \
		-e 's/ rx_seq$$/ rx_seq_cells/' spice/atrium_rx.spice > $@
	grep -q " rx_seq_cells$$" $@

# Wake sequencer testbench on the RTL and on the gate netlist
seq-sim: logic
	scripts/seq_sim.sh

# Wake sequencer through the OpenROAD flow to routing, timed at four Liberty corners
seq-flow:
	scripts/seq_flow.sh

# Drawn core, written as GDS by Magic with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/.drawn

build/layout/.drawn: layout/core.tcl
	@echo "make: drawing the core"
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && LAYOUT_OUT=. magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	grep "^core:" build/layout/magic.log
	for cell in pipe_first npath trim_bank; do test -s build/layout/$$cell.gds || exit 1; done
	touch $@

# Layout picture for the documents, committed with this generator
picture: layout
	klayout -zz -r scripts/layout_png.py -rd out=doc/core_layout.png

# Whole receiver at one corner
main: venv logic
	signoff sim signoff/atrium.toml main --corner $(CORNER)

bench: venv logic
	signoff sim signoff/atrium.toml $(BENCH) --corner $(CORNER)

# CPU time of one whole-circuit run, at tt and at the slowest corner
cputime: venv logic layout
	/usr/bin/time -f "main at tt: %U s user, %S s system" signoff sim signoff/atrium.toml main --corner tt -j 1 --out build/signoff/cputime_tt
	/usr/bin/time -f "main at ss_cold: %U s user, %S s system" signoff sim signoff/atrium.toml main --corner ss_cold -j 1 --out build/signoff/cputime_ss_cold

# Block testbenches at the crossed corners, outside CI
crossed: venv logic layout
	$(PY) scripts/crossed.py

# Trim procedure on the model at every locked and crossed corner and in five mismatch samples,
# block runs only, outside CI
trimwindow: venv layout
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) scripts/trimwindow.py

# The blocker at 450 MHz, 40 MHz above the wanted tone, at every locked corner, outside CI
BLOCKER450_CORNERS := tt ss_cold ss_hot ff_hot

blocker450: venv logic layout
	mkdir -p build/logs
	@pids=""; for corner in $(BLOCKER450_CORNERS); do \
		echo "make: blocker at 450 MHz, $$corner, log in build/logs/blocker450_$$corner.log"; \
		signoff sim signoff/atrium.toml blocker --corner $$corner --at fblk=450e6 --out build/signoff/blocker450_$$corner \
			> build/logs/blocker450_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(BLOCKER450_CORNERS); do echo "== $$corner"; cat build/logs/blocker450_$$corner.log; done; \
	exit $$status

# Datasheet plots from the model and the transistor runs at tt, outside CI. The five transistor
# runs go side by side, CURVES_JOBS at a time.
CURVES_JOBS ?= 5
CURVES_DIR := build/signoff/curves

curves: venv logic layout
	CURVES_JOBS=$(CURVES_JOBS) signoff sim signoff/atrium.toml curves --corner tt --samples 0 --out $(CURVES_DIR)
	$(PY) scripts/datasheet_plots.py $(CURVES_DIR)/spec/curves/tt/curves.json doc

# Noise architecture study on the model, outside CI. It runs the noise testbench at each locked corner
# that has no run yet, measures the power at tt, and judges its candidates two at a time.
noisestudy: venv logic layout
	$(PY) scripts/noise_study.py

# Gain steps at every locked corner, transistors and model, outside CI. Each step testbench runs
# five simulations side by side, so GAIN_JOBS of them at once.
GAIN_JOBS ?= 1

gainsteps: venv logic layout
	$(PY) scripts/gain_steps.py steps --jobs $(GAIN_JOBS)

# Gain pins changed from step 0 to step 3 and back while en is high, at tt and ss_cold, outside CI
gainchange: venv logic layout
	$(PY) scripts/gain_steps.py change --jobs 2

# Python tests, then every signoff configuration side by side
test: venv logic layout
	$(PY) -m pytest -q tests
	mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "make: signoff run $$config, log in build/logs/$$name.log"; \
		signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
