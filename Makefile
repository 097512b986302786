# ==============================================================================
# Makefile: Telcyc build, main job and tests
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
VENV       := build/venv
VPY        := $(VENV)/bin/python
STAMP      := $(VENV)/.installed
CORNER     ?= tt
INPUTS     ?= 4

.PHONY: all convert check signoff layout plots crossings tables clean

# ------------------------------------------------------------------------------
# Main job: typical conversion of a few DC inputs
# ------------------------------------------------------------------------------

all: convert

convert: $(STAMP)
	$(VPY) bench/convert.py --corner $(CORNER) --inputs $(INPUTS) --workdir build/convert/$(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: $(STAMP)
	$(VPY) -m pytest -q

signoff: $(STAMP) layout
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/telcyc.toml
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/cap_array.toml

# ------------------------------------------------------------------------------
# Capacitor array layout and its plot
# ------------------------------------------------------------------------------

layout: build/gds/cap_array.gds

build/gds/cap_array.gds: layout/cap_array.py $(STAMP)
	$(VPY) layout/cap_array.py $@

MODEL_RUN   ?= build/signoff/telcyc/spec/model/ff_hot
MODEL_LABEL ?= ff_hot

plots: build/gds/cap_array.gds
	$(PYTHON_EXE) layout/cap_array_plot.py $< doc/plots/cap_array.png
	$(VPY) -m pip install --quiet -e ".[plots]"
	$(VPY) doc/plots/model_plots.py $(MODEL_RUN) "$(MODEL_LABEL)"

# ------------------------------------------------------------------------------
# Block benches at the crossing corners (outside CI)
# ------------------------------------------------------------------------------

crossings: $(STAMP) layout
	signoff extract signoff/cap_array.toml cap_array
	$(VPY) -m telcyc.crossings

# ------------------------------------------------------------------------------
# Controller through the stock ORFS flow, in build/flow
# ------------------------------------------------------------------------------

.PHONY: flow

flow:
	$(PYTHON) bench/controller_flow.py --workdir build/flow

# ------------------------------------------------------------------------------
# Generated tables (committed; rerun after a kit update)
# ------------------------------------------------------------------------------

tables: $(STAMP)
	$(VPY) -m telcyc.tables

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e ".[test]"
	touch $@

clean:
	rm -rf build
