# atrium-pipe build and test

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all venv logic main bench cputime trimsweep test clean

all: venv logic main

# Python environment for the measurements and tests
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@echo "make: setting up $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Wake sequencer as kit standard cells
logic: build/rtl/rx_seq.spice

build/rtl/rx_seq.spice: rtl/rx_seq.sv scripts/synth.tcl scripts/netlist_spice.py | venv
	@echo "make: synthesising rx_seq"
	mkdir -p build/rtl
	OUT=build/rtl TMPDIR=/tmp yosys -q -c scripts/synth.tcl -l build/rtl/synth.log
	$(PY) scripts/netlist_spice.py build/rtl/rx_seq.json $@

# Whole receiver at one corner
main: venv logic
	signoff sim signoff/atrium.toml main --corner $(CORNER)

bench: venv logic
	signoff sim signoff/atrium.toml $(BENCH) --corner $(CORNER)

# CPU time of one whole-circuit run
cputime: venv logic
	/usr/bin/time -f "main at tt: %U s user, %S s system" signoff sim signoff/atrium.toml main --corner tt

# Front end code sweep at every corner and in the mismatch samples, outside CI
trimsweep: venv logic
	$(PY) scripts/trimsweep.py

# Python tests, then every signoff configuration
test: venv logic
	$(PY) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
