# =============================================================================
# Makefile   descentsar build, tests and sign-off
# =============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/descentsar.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

.PHONY: all generated test dc signoff clean

all: venv rtl generated layout

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------
# The tests and the layout scripts import packages that a fresh machine does
# not have, so every target that runs them makes this environment first.
.PHONY: venv
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/Makefile.inc
include layout/Makefile.inc

# -----------------------------------------------------------------------------
# Generated netlists and bench inputs
# -----------------------------------------------------------------------------
generated: blocks/cdac.sp benches/adc_dc_levels.txt benches/adc_dc_input.inc

blocks/cdac.sp: blocks/cdac.py | venv
	$(PYTHON) blocks/cdac.py > $@

benches/adc_dc_levels.txt benches/adc_dc_input.inc &: benches/dc_levels.py | venv
	$(PYTHON) benches/dc_levels.py

# -----------------------------------------------------------------------------
# Tests and runs
# -----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

# The DC set at the typical corner, one run
dc: all
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner tt --samples 0 --out build/dc

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
