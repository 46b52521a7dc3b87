# =============================================================================
# Makefile.inc  layout build rules of the drawn blocks
# =============================================================================

PYTHON       ?= python3
KLAYOUT      ?= klayout
PDK_ROOT     ?= /opt/pdk
KLAYOUT_KIT  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_BUILD ?= build/layout

# Each script takes --pcell-list, --pcells FOLDER and --out GDS
LAYOUT_BLOCKS := cdac dac_driver comparator bootstrap_switch
LAYOUT_GDS    := $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds)
LAYOUT_PLOT   := $(LAYOUT_BLOCKS:%=doc/%_layout.png)

# Drawn blocks whose netlist needs what Magic leaves out (an isolated well)
LAYOUT_NETLISTS := $(LAYOUT_BUILD)/bootstrap_switch.spice

.PHONY: layout layout-plot

# The kit devices of a block are kept between builds.
.PRECIOUS: $(LAYOUT_BUILD)/pcells/%/devices.list $(LAYOUT_BUILD)/pcells/%/devices.txt

layout: $(LAYOUT_GDS) $(LAYOUT_NETLISTS)

layout-plot: $(LAYOUT_PLOT)

# -----------------------------------------------------------------------------
# Kit devices, one KLayout run each
# -----------------------------------------------------------------------------
# The list is rewritten only when it changes, so an edit of a script that
# keeps its devices does not run KLayout again.
$(LAYOUT_BUILD)/pcells/%/devices.list: layout/%.py
	@mkdir -p $(@D)
	$(PYTHON) layout/$*.py --pcell-list > $@.part
	if cmp -s $@.part $@; then rm $@.part; else mv $@.part $@; fi

$(LAYOUT_BUILD)/pcells/%/devices.txt: $(LAYOUT_BUILD)/pcells/%/devices.list layout/pcell.py
	while read name device params; do \
	    KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -n sg13g2 -r layout/pcell.py \
	        -rd device=$$device -rd name=$$name -rd params=$$params \
	        -rd out=$(@D)/$$name.gds || exit 1; \
	done < $<
	cp $< $@

# -----------------------------------------------------------------------------
# Blocks, each checked before it replaces the last one
# -----------------------------------------------------------------------------
$(LAYOUT_BUILD)/cdac.gds $(LAYOUT_BUILD)/pcells/cdac/devices.list: blocks/cdac.py
$(LAYOUT_BUILD)/dac_driver.gds $(LAYOUT_BUILD)/pcells/dac_driver/devices.list: layout/cdac.py blocks/cdac.py
$(LAYOUT_BUILD)/comparator.gds $(LAYOUT_BUILD)/pcells/comparator/devices.list: blocks/comparator.sp
$(LAYOUT_BUILD)/bootstrap_switch.gds $(LAYOUT_BUILD)/pcells/bootstrap_switch/devices.list: blocks/bootstrap_switch.sp

$(LAYOUT_BUILD)/%.gds: $(LAYOUT_BUILD)/pcells/%/devices.txt layout/%.py layout/common.py layout/rules.py
	$(PYTHON) layout/$*.py --pcells $(LAYOUT_BUILD)/pcells/$* --out $@.part
	$(PYTHON) layout/rules.py $@.part
	mv $@.part $@

# -----------------------------------------------------------------------------
# Netlists with the isolated well's junction
# -----------------------------------------------------------------------------
$(LAYOUT_BUILD)/bootstrap_switch.spice: $(LAYOUT_BUILD)/bootstrap_switch.gds layout/extract.py blocks/bootstrap_switch.sp
	$(PYTHON) layout/extract.py --gds $< --cell bootstrap_switch --schematic blocks/bootstrap_switch.sp \
	    --isolation "well VDDA" --work $(LAYOUT_BUILD)/extract/bootstrap_switch --out $@.part
	mv $@.part $@

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------
doc/%_layout.png: $(LAYOUT_BUILD)/%.gds layout/plot.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -n sg13g2 -r layout/plot.py \
	    -rd gds=$< -rd png=$@
