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

# -----------------------------------------------------------------------------
# Crossings of the specified ranges, run outside CI
# -----------------------------------------------------------------------------
# Each block's shortest bench at corners that no locked corner reaches. The
# results are recorded in doc/crossings.rst.
CROSSING_DIR     := build/crossings
CROSSING_BENCHES := switch_track switch_hold cmp_noise dac_settle core_settle
PASSIVES         := signoff/crossings/passives.toml

.PHONY: crossings
crossings: all
	@mkdir -p $(CROSSING_DIR)
	for bench in $(CROSSING_BENCHES) cmp_offset; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at vdd=1.14 --at vddd=1.14 --samples 0 --out $(CROSSING_DIR)/$$bench.ff_85c_1v14; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold --at temp=85 --samples 0 --out $(CROSSING_DIR)/$$bench.ss_85c_1v14; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at temp=-40 --samples 0 --out $(CROSSING_DIR)/$$bench.ff_m40c_1v26; \
	    $(SIGNOFF) sim $(PASSIVES) $$bench --corner ss_bcs --samples 0 --out $(CROSSING_DIR)/$$bench.ss_bcs; \
	    $(SIGNOFF) sim $(PASSIVES) $$bench --corner ff_wcs --samples 0 --out $(CROSSING_DIR)/$$bench.ff_wcs; \
	done > $(CROSSING_DIR)/nominal.log
	$(SIGNOFF) sim $(CONFIG) cmp_offset --corner ff_hot --at vdd=1.14 --at vddd=1.14 --samples 20 -j 2 --out $(CROSSING_DIR)/cmp_offset.ff_85c_1v14.seeds > $(CROSSING_DIR)/seeds.log
	$(SIGNOFF) sim $(CONFIG) cmp_offset --corner ss_cold --at temp=85 --samples 20 -j 2 --out $(CROSSING_DIR)/cmp_offset.ss_85c_1v14.seeds >> $(CROSSING_DIR)/seeds.log

clean:
	rm -rf build
