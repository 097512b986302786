# ==============================================================================
# Makefile: Telcyc build, main job and tests
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
VPY     := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
CORNER  ?= tt
INPUTS  ?= 4

.PHONY: all convert check signoff tables clean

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

signoff: $(STAMP)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/telcyc.toml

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
