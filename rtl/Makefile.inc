# =============================================================================
# Makefile.inc  conversion logic build rules
# =============================================================================

IVERILOG       ?= iverilog
IVERILOG_FLAGS ?= -g2012 -Wall

RTL_DIR     ?= rtl
RTL_BUILD   ?= build/rtl
RTL_TOP     := sar_ctrl_cosim
RTL_SOURCES := $(RTL_DIR)/sar_ctrl.sv $(RTL_DIR)/sar_ctrl_cosim.sv
RTL_VVP     := $(RTL_BUILD)/sar_ctrl.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

# ivlng takes the first top-level module it finds, so name it.
$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_TOP) -o $@ $(RTL_SOURCES)
