# troic flow
#
# `make` runs every stage built so far and ends with the sign-off run.
# `make test` runs the unit tests. Both make the Python environment in
# .venv on first use.

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
INSTALLED := $(VENV)/.installed
QUADS := build/gds/input_quad_n.gds build/gds/input_quad_p.gds

.PHONY: all layout check-layout signoff test clean

all: signoff

# Python environment
$(INSTALLED): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# Layout of the cells built so far
layout: $(INSTALLED)
	$(BIN)/troic layout amp

# Guard ring and dummies of the input quads
check-layout: layout
	$(BIN)/troic check layout $(QUADS)

# Sign-off; only a last line of SIGNOFF PASS signs the block off
signoff: layout check-layout
	signoff run signoff/bb_buffer.toml

test: $(INSTALLED)
	$(BIN)/pytest -q

clean:
	rm -rf build
