# =============================================================================
# Makefile   descentsar build, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/descentsar.toml

.PHONY: all generated test dc signoff clean

all: rtl generated

include rtl/Makefile.inc

# -----------------------------------------------------------------------------
# Generated netlists and bench inputs
# -----------------------------------------------------------------------------
generated: blocks/cdac.sp benches/adc_dc_levels.txt benches/adc_dc_input.inc

blocks/cdac.sp: blocks/cdac.py
	$(PYTHON) blocks/cdac.py > $@

benches/adc_dc_levels.txt benches/adc_dc_input.inc &: benches/dc_levels.py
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
