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
include flow/Makefile.inc

# -----------------------------------------------------------------------------
# Generated netlists and bench inputs
# -----------------------------------------------------------------------------
generated: blocks/cdac.sp benches/adc_dc_levels.txt benches/adc_dc_input.inc tests/cases/stress_levels.txt

blocks/cdac.sp: blocks/cdac.py | venv
	$(PYTHON) blocks/cdac.py > $@

benches/adc_dc_levels.txt benches/adc_dc_input.inc &: benches/dc_levels.py | venv
	$(PYTHON) benches/dc_levels.py

tests/cases/stress_levels.txt: tests/cases/stress_levels.py | venv
	$(PYTHON) tests/cases/stress_levels.py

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
# Each block's shortest bench at corners that no locked corner reaches, one
# log a run, so that `make -j4 crossings` runs four at a time. The comparator
# offset runs its twenty seeds at every crossing as well. The results are
# recorded in doc/crossings.rst.
CROSSING_DIR     := build/crossings
CROSSING_BENCHES := switch_track switch_hold cmp_noise cmp_offset cmp_clock dac_settle core_settle
CROSSINGS        := ff_85c_1v14 ss_85c_1v14 ff_m40c_1v26 ss_bcs ff_wcs
PASSIVES         := signoff/crossings/passives.toml

config_ff_85c_1v14  := $(CONFIG)
config_ss_85c_1v14  := $(CONFIG)
config_ff_m40c_1v26 := $(CONFIG)
config_ss_bcs       := $(PASSIVES)
config_ff_wcs       := $(PASSIVES)
at_ff_85c_1v14      := --corner ff_hot --at vdd=1.14
at_ss_85c_1v14      := --corner ss_cold --at temp=85
at_ff_m40c_1v26     := --corner ff_hot --at temp=-40
at_ss_bcs           := --corner ss_bcs
at_ff_wcs           := --corner ff_wcs

# The logic supply is lowered too where a deck uses it
VDDD_BENCHES        := dac_settle core_settle
vddd_ff_85c_1v14    := --at vddd=1.14

# A missed row makes `signoff sim` end non-zero (switch_overstress is out of
# reach), so each log ends with the status and the other runs go on.
define crossing_run
$(CROSSING_DIR)/$(1).$(2).log: all
	@mkdir -p $(CROSSING_DIR)
	$(SIGNOFF) sim $(config_$(2)) $(1) $(at_$(2)) $(if $(filter $(1),$(VDDD_BENCHES)),$(vddd_$(2))) --samples 0 --out $(CROSSING_DIR)/$(1).$(2) > $$@.part 2>&1; echo "exit status $$$$?" >> $$@.part
	mv $$@.part $$@
CROSSING_LOGS += $(CROSSING_DIR)/$(1).$(2).log
endef

define crossing_seeds
$(CROSSING_DIR)/cmp_offset.$(1).seeds.log: all
	@mkdir -p $(CROSSING_DIR)
	$(SIGNOFF) sim $(config_$(1)) cmp_offset $(at_$(1)) --samples 20 --out $(CROSSING_DIR)/cmp_offset.$(1).seeds > $$@.part 2>&1; echo "exit status $$$$?" >> $$@.part
	mv $$@.part $$@
CROSSING_LOGS += $(CROSSING_DIR)/cmp_offset.$(1).seeds.log
endef

$(foreach bench,$(CROSSING_BENCHES),$(foreach at,$(CROSSINGS),$(eval $(call crossing_run,$(bench),$(at)))))
$(foreach at,$(CROSSINGS),$(eval $(call crossing_seeds,$(at))))

.PHONY: crossings
crossings: $(CROSSING_LOGS)

# -----------------------------------------------------------------------------
# Model records, run outside CI
# -----------------------------------------------------------------------------
# The model's full-code ramp and frequency sweep at the nominal corners of one
# sign-off run, written to doc/model_records.rst with the plots of that run.
# They read the run folders that `make signoff` leaves in MODEL_RUN.
MODEL_RUN   ?= build/signoff/descentsar
RECORDS_DIR ?= build/records
RECORDS_DOC ?= doc

.PHONY: model-records
model-records: venv
	@mkdir -p $(RECORDS_DIR) $(RECORDS_DOC)
	$(PYTHON) model/records.py ramp --run $(MODEL_RUN) --out $(RECORDS_DIR)/ramp.rst
	$(PYTHON) model/records.py sweep --run $(MODEL_RUN) --out $(RECORDS_DIR)/sweep.rst
	$(PYTHON) model/records.py document --run $(MODEL_RUN) --ramp $(RECORDS_DIR)/ramp.rst \
		--sweep $(RECORDS_DIR)/sweep.rst --out $(RECORDS_DOC)/model_records.rst
	$(PYTHON) doc/plots/linearity.py --run $(MODEL_RUN) --out $(RECORDS_DOC)/model_linearity.png
	$(PYTHON) doc/plots/spectrum.py --run $(MODEL_RUN) --out $(RECORDS_DOC)/model_spectrum.png
	$(PYTHON) doc/plots/agreement.py --run $(MODEL_RUN) --out $(RECORDS_DOC)/model_agreement.png

clean:
	rm -rf build


# -----------------------------------------------------------------------------
# Converter stress set, run outside CI
# -----------------------------------------------------------------------------
# 96 nine-frame runs of the adc_dc deck at the seeded levels of
# tests/cases/stress_levels.txt, 32 at each corner, STRESS_JOBS at a time.
# Prints each run's state and time and the count of runs that stopped.
STRESS_JOBS ?= 4

.PHONY: stress
stress: all
	$(PYTHON) benches/stress.py --jobs $(STRESS_JOBS) --out build/stress
