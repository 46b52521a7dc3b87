# =============================================================================
# Makefile.inc  OpenROAD flow of sar_ctrl
# =============================================================================

FLOW_BUILD   ?= build/flow
FLOW_SOURCES := flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
                flow/fastroute.tcl flow/run_flow.py rtl/sar_ctrl.sv

.PHONY: flow
flow: $(FLOW_BUILD)/figures.txt

# ORFS skips stages whose results exist, so every run starts from an empty
# work folder.
$(FLOW_BUILD)/figures.txt: $(FLOW_SOURCES)
	rm -rf $(FLOW_BUILD)/work
	@mkdir -p $(FLOW_BUILD)
	python3 flow/run_flow.py $(FLOW_BUILD)/work > $@.part
	mv $@.part $@
	cat $@
