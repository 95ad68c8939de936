# ============================================================================
# Makefile  virbiq build
# ============================================================================

PDK_ROOT ?= /opt/pdk
BUILD    ?= build

LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
NETLIST  := $(BUILD)/logic/virbiq_testctl.spice

.PHONY: all logic test ac vce sens clean

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: logic

logic: $(NETLIST)

$(NETLIST): logic/virbiq_testctl.sv logic/synth.tcl
	mkdir -p $(@D)
	SOURCE=logic/virbiq_testctl.sv LIBERTY=$(LIBERTY) CELLS=$(CELLS) NETLIST=$@ \
		yosys -q -l $(BUILD)/logic/synth.log -c logic/synth.tcl

# Project tests, then every configuration signed off whole
test: logic
	python3 -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Main job: the whole filter's response at the typical corner
ac: logic
	signoff sim signoff/virbiq.toml ac --corner tt

# VCE sweep of the cascoded HBTs at every corner, recorded in the design
# review log
vce: logic
	signoff sim signoff/virbiq.toml vce --at code=0,1,4,31

# Offset sensitivity at tt with mismatch off, one perturbation a run
sens: logic
	python3 sens/sens.py --jobs $(or $(JOBS),2)

clean:
	rm -rf $(BUILD)
