# troic flow
#
# `make` runs every stage built so far and ends with the sign-off run.
# `make test` fits and sizes if needed and runs the unit tests, one worker a
# core. `make mc` runs the offset bench over 500 mismatch samples. All make
# the Python environment in .venv on first use.

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
INSTALLED := $(VENV)/.installed

# Run troic from this tree's sources, so that a planted fault's copy runs its own
TROIC := PYTHONPATH=src $(BIN)/python -m troic.cli

# Device fit: both devices, five corners, three temperatures
DEVICES := sg13_lv_nmos sg13_lv_pmos
CORNERS := mos_tt mos_ss mos_ff mos_sf mos_fs
TEMPERATURES := -40 27 85
FITTED := build/lut/.fitted
FIT_SOURCES := src/troic/fit.py src/troic/spice.py src/troic/ekv.py
SIZED := build/size/bb_buffer.json
# Leaf cells with MOS rows, which the ring and dummy check judges
MOS_CELLS := input_quad_n input_quad_p bias_core startup_stack unit_sources current_switch summing_mirror \
	pmos_cascodes classab_control output_stage
SIZE_SOURCES := specs/bb_buffer.toml src/troic/device.py src/troic/classab.py $(wildcard src/troic/sizing/*.py)

# Mismatch run of the offset bench: extracted netlist, corner tt at its 27 °C and 1.2 V
MC_SAMPLES := 500
MC_JOBS ?= $(shell nproc)
MC_RUNS := build/signoff/bb_buffer.mc
MC_SIMULATION := signoff sim signoff/bb_buffer.toml offset --corner tt --samples $(MC_SAMPLES) -j $(MC_JOBS) --out $(MC_RUNS)

# Unit test workers, one a usable core, and how pytest-xdist hands them tests
TEST_JOBS ?= $(shell nproc)
TEST_DISTRIBUTION ?= loadfile

.PHONY: all fit size check-gmid check-op layout check-layout signoff test test-classab mc clean

all: signoff

# Python environment
$(INSTALLED): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# Lookup tables of the fit
fit: $(FITTED)

$(FITTED): $(INSTALLED) $(FIT_SOURCES)
	$(TROIC) fit --device $(DEVICES) --corner $(CORNERS) --temp $(TEMPERATURES)
	touch $@

# Predicted against simulated gm/ID at every corner
check-gmid: fit
	$(TROIC) check gmid

# Device table, netlists and sizing report of bb_buffer
size: $(SIZED)

$(SIZED): $(FITTED) $(SIZE_SOURCES)
	$(TROIC) size amp specs/bb_buffer.toml

# Stack margins, core current and pair hand-over of the schematic netlists
# at every corner and temperature; fails on a margin below zero
check-op: size
	$(TROIC) check op

# Leaf cells and top level of bb_buffer, from the device table
layout: size
	$(TROIC) layout amp

# Guard rings and dummies of every MOS row
check-layout: layout
	$(TROIC) check layout $(MOS_CELLS:%=build/gds/%.gds)

# Sign-off; only a last line of SIGNOFF PASS signs the block off
signoff: check-gmid size check-op layout check-layout
	signoff run signoff/bb_buffer.toml

# Unit tests, on the tables of `make fit` and the device table of `make size`,
# spread over TEST_JOBS workers. Each test module runs whole on one worker,
# so that its fixtures, such as a sizing, are made once.
test: fit size
	PYTHONPATH=src $(BIN)/pytest -q -n $(TEST_JOBS) --dist $(TEST_DISTRIBUTION)

# Class-AB test alone, from this tree's sources
test-classab: $(INSTALLED)
	PYTHONPATH=src $(BIN)/pytest -q tests/test_classab.py

# Offset over mismatch samples of the extracted netlist, judged in runs/mc_offset.md
# The statistics run even when signoff sim fails, so that a missed limit still
# has its report; make then fails with the status of signoff sim.
mc: layout
	status=0; $(MC_SIMULATION) || status=$$?; \
	$(TROIC) mc $(MC_RUNS) --samples $(MC_SAMPLES) --simulation "$(MC_SIMULATION)" --report runs/mc_offset.md \
		&& exit $$status

clean:
	rm -rf build
