# =============================================================================
# Makefile.inc  cdac layout build rules
# =============================================================================

PYTHON       ?= python3
KLAYOUT      ?= klayout
PDK_ROOT     ?= /opt/pdk
KLAYOUT_KIT  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_BUILD ?= build/layout

LAYOUT_GDS    := $(LAYOUT_BUILD)/cdac.gds
LAYOUT_PCELLS := $(LAYOUT_BUILD)/pcells
LAYOUT_PLOT   := doc/cdac_layout.png

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

layout-plot: $(LAYOUT_PLOT)

# -----------------------------------------------------------------------------
# Kit devices, one KLayout run each
# -----------------------------------------------------------------------------
# The list is rewritten only when it changes, so an edit of cdac.py that
# keeps the devices does not run KLayout again.
$(LAYOUT_PCELLS)/devices.list: layout/cdac.py blocks/cdac.py
	@mkdir -p $(@D)
	$(PYTHON) layout/cdac.py --pcell-list > $@.part
	if cmp -s $@.part $@; then rm $@.part; else mv $@.part $@; fi

$(LAYOUT_PCELLS)/devices.txt: $(LAYOUT_PCELLS)/devices.list layout/pcell.py
	while read name device params; do \
	    KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -n sg13g2 -r layout/pcell.py \
	        -rd device=$$device -rd name=$$name -rd params=$$params \
	        -rd out=$(@D)/$$name.gds || exit 1; \
	done < $<
	cp $< $@

# -----------------------------------------------------------------------------
# Array, checked before it replaces the last one
# -----------------------------------------------------------------------------
$(LAYOUT_GDS): $(LAYOUT_PCELLS)/devices.txt layout/cdac.py layout/rules.py blocks/cdac.py
	$(PYTHON) layout/cdac.py --pcells $(LAYOUT_PCELLS) --out $@.part
	$(PYTHON) layout/rules.py $@.part
	mv $@.part $@

$(LAYOUT_PLOT): $(LAYOUT_GDS) layout/plot.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -n sg13g2 -r layout/plot.py \
	    -rd gds=$(LAYOUT_GDS) -rd png=$@
