# ============================================================================
# Makefile  virbiq build
# ============================================================================

PDK_ROOT ?= /opt/pdk
BUILD    ?= build
PYTHON   ?= python3

LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
NETLIST  := $(BUILD)/logic/virbiq_testctl.spice
GATES    := $(BUILD)/logic/virbiq_testctl.v

.PHONY: all logic logic-bench flow layout pex core-png test ac vce offset100 crossings nodephase xbias sens model-sweep clean

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: logic layout pex

logic: $(NETLIST) $(GATES)

$(NETLIST) $(GATES) &: logic/virbiq_testctl.sv logic/synth.tcl
	mkdir -p $(@D)
	SOURCE=logic/virbiq_testctl.sv LIBERTY=$(LIBERTY) CELLS=$(CELLS) NETLIST=$(NETLIST) GATES=$(GATES) \
		yosys -q -l $(BUILD)/logic/synth.log -c logic/synth.tcl

# Testbench and reset test in Icarus, on the RTL and the gate netlist
logic-bench: logic
	bash logic/bench/run.sh

# Test logic through the OpenROAD flow at the slow and fast corners
flow:
	bash flow/run.sh

# -----------------------------------------------------------------------------
# Integrator core layout
# -----------------------------------------------------------------------------

KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t
CORE     := $(BUILD)/layout/virbiq_int1.gds $(BUILD)/layout/virbiq_int2.gds

layout: $(CORE)

$(CORE) &: layout/virbiq_core.py
	mkdir -p $(BUILD)/layout
	$(KLAYOUT) -rd out=$(BUILD)/layout -r layout/virbiq_core.py

# Magic's netlist of each integrator, with self-heating off on its npn13G2 as
# in the schematic; the whole filter's benches simulate these
PEX      := $(BUILD)/pex/virbiq_int1.spice $(BUILD)/pex/virbiq_int2.spice

pex: $(PEX)

# signoff matches one cell at a time, so each integrator gets its own process.
$(PEX) &: $(CORE) layout/pex_selft.py spice/virbiq_int1.spice spice/virbiq_int2.spice
	pids=""; for cell in virbiq_int1 virbiq_int2; do \
		signoff extract --out $(BUILD)/pex/log/$$cell --to $(BUILD)/pex/magic signoff/virbiq_core.toml $$cell & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	for cell in virbiq_int1 virbiq_int2; do \
		python3 layout/pex_selft.py $(BUILD)/pex/magic/$$cell.spice $(BUILD)/pex/$$cell.spice || exit 1; \
	done

core-png: doc/virbiq_core.png

doc/virbiq_core.png: layout/core_png.py $(CORE)
	$(KLAYOUT) -rd int1=$(BUILD)/layout/virbiq_int1.gds -rd int2=$(BUILD)/layout/virbiq_int2.gds -rd png=$@ -r layout/core_png.py

# Every configuration signed off whole, with the project tests run while
# the integrators are extracted. The configurations run side by side, so the
# core's extraction and LVS overlap the long tail of the whole filter's
# benches; the whole filter's starts once `make pex` has written the netlists
# that it simulates.
test: logic layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p $(BUILD)
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config (log in $(BUILD)/$$name.signoff.log)"; \
		if grep -q '^extracted' $$config; then \
			( $(MAKE) -s pex && signoff run $$config ) > $(BUILD)/$$name.signoff.log 2>&1 & \
		else \
			signoff run $$config > $(BUILD)/$$name.signoff.log 2>&1 & \
		fi; pids="$$pids $$!"; \
	done; \
	status=0; python3 -m pytest -q tests || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat $(BUILD)/$$name.signoff.log; \
	done; \
	exit $$status

# Main job: the whole filter's response at the typical corner, its codes
# side by side, and the plot of it beside the figures
ac: logic layout pex
	signoff sim signoff/virbiq.toml ac --corner tt --out $(BUILD)/ac; \
	status=$$?; $(PYTHON) -m plots.ac $(BUILD)/ac/spec/ac $(BUILD)/ac/virbiq_ac.png || exit 1; exit $$status

# VCE of every npn13G2 at every corner, the vce_max row alone
vce: logic layout pex
	signoff sim signoff/virbiq.toml vce

# Both offset rows at tt with 100 mismatch samples each, outside CI, against
# the 30 of the sign-off
offset100: logic layout pex
	signoff sim signoff/virbiq.toml offset --corner tt --samples 100 --out $(BUILD)/offset100

# Corner crossings outside CI: the shortest benches at the corners that the
# ranges allow beyond the three of the sign-off, recorded in the review log
crossings: logic layout pex
	for corner in fast_hot_low passive_slow passive_fast; do \
		signoff sim crossings/virbiq_crossings.toml ac --corner $$corner || exit 1; \
	done

# Lag of each stage on the signal path at tt and code 12, outside CI, with
# the bypass closed and open (failure log)
nodephase: logic layout pex
	signoff sim benches/virbiq_nodephase.toml nodephase --corner tt --out $(BUILD)/nodephase

# Class-A bias X over the resistor and HBT corners at -20, 27 and 85 C,
# outside CI (datasheet, electrical characteristics)
XCORNERS := $(shell sed -n 's/^name *= *"\(x_[a-z_]*\)"/\1/p' benches/virbiq_xbias.toml | paste -sd,)

xbias: logic layout pex
	signoff sim benches/virbiq_xbias.toml xbias --corner $(XCORNERS) --out $(BUILD)/xbias

# Offset sensitivity at tt with mismatch off, one perturbation a run
sens: logic
	python3 sens/sens.py --jobs $(or $(JOBS),2)

# Model at every code and corner, recorded with its failures. The sweep's
# configuration adds its bench to the sign-off configuration, so that CI
# does not run it.
SWEEP    := $(BUILD)/model_sweep

model-sweep: logic layout pex
	mkdir -p $(SWEEP)
	status=0; for corner in tt slow_cold fast_hot; do \
		signoff sim model/virbiq_sweep.toml model_sweep --corner $$corner || status=1; \
		cp $(BUILD)/signoff/virbiq_sweep.sim.model_sweep/spec/model_sweep/$$corner/sweep.json $(SWEEP)/$$corner.json || exit 1; \
	done; \
	python3 -m model.sweep collect $(SWEEP)/tt.json $(SWEEP)/slow_cold.json $(SWEEP)/fast_hot.json \
		--out doc/model_sweep.md --csv $(SWEEP)/sweep.csv && exit $$status

# -----------------------------------------------------------------------------
# Nodeset of the transient benches
# -----------------------------------------------------------------------------
# Settled operating points at tt and slow_cold and at the codes that the
# transient benches start from, written into their nodeset include. Run it
# again after a change to a schematic or to the layout, since a stale table
# only slows the operating point down. fast_hot gets no table, because there
# Newton failed from the settled voltages, and the gmin stepping after it
# took 141 s where a whole run from the harness nodeset took 30 s.

.PHONY: nodeset

SETTLED  := $(BUILD)/signoff/virbiq_settled.sim.settled/spec/settled

nodeset: logic layout pex
	signoff sim -j 2 benches/virbiq_settled.toml settled --corner tt,slow_cold --at code=1,4,12,31
	python3 benches/settled.py --out benches/settled.inc $(SETTLED)/tt_*/settled.txt $(SETTLED)/slow_cold_*/settled.txt

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------

.PHONY: plots

MODEL_CSV ?= $(SWEEP)/sweep.csv

# Runs ac and noise (about 6 minutes each) and testmode (about 13 minutes),
# two at a time, and reuses a run that is newer than its inputs. The tuning
# law fails while the model's sweep is missing.
plots: logic layout pex core-png
	$(PYTHON) -m plots --runs $(BUILD)/plots/run --out doc --model-csv $(MODEL_CSV)

clean:
	rm -rf $(BUILD)
