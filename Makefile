# Dart-Stretch build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
IVERILOG_FLAGS := -g2012 -Wall
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := dart_cap dart_reset dart_latch dart_sink dart_source

.PHONY: all logic logic-bench logic-test test demo datasheet crossings boundary-codes layout layout-plots flow check signoff clean

all: logic

# Control logic for d_cosim
# ngspice's ivlng loads this file: sim_args=["$ROOT/build/dart_ctrl.vvp"]
logic: $(BUILD)/dart_ctrl.vvp

$(BUILD)/dart_ctrl.vvp: rtl/dart_ctrl.sv | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dart_ctrl -o $@ $<

# Control logic bench around the model
# Run one case with: vvp -n build/dart_logic_bench.vvp +model_parameters=model/nominal.params +case=NAME
logic-bench: $(BUILD)/dart_logic_bench.vvp

$(BUILD)/dart_logic_bench.vvp: benches/logic/dart_logic_bench.sv rtl/dart_ctrl.sv model/dart_gate.sv model/dart_model.sv | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dart_logic_bench -o $@ $^

# Every case, as the sign-off bench logic runs it
logic-test: | $(BUILD)
	$(PYTHON) -m meas.logic --folder $(BUILD)/logic

# Tests of the measurements and the logic, spread over the cores (pytest-xdist)
PYTEST_WORKERS ?= auto

test: logic
	$(PYTHON) -m pytest -v -p no:cacheprovider -n $(PYTEST_WORKERS) tests

# Seven conversions of the whole interpolator at the typical corner
# DEMO_NS is the code bench's stop time, 350 clock periods. The watcher prints the simulated time
# from the run's raw file; the simulation's own exit status decides the target.
DEMO_RUN := $(BUILD)/signoff/dart.sim.code/spec/code/tt
DEMO_NS := 2187.5

demo: logic layout
	@echo "demo: seven conversions of the whole interpolator at tt (1.8 V, 27 C), intervals from 0.5 to 1.5 clock periods"
	@echo "demo: every analog block at transistor level (the five drawn blocks extracted from their layouts), the control logic in Icarus through d_cosim"
	@echo "demo: ngspice simulates $(DEMO_NS) ns, which takes about 6 minutes on one core; the sign-off command's log is $(BUILD)/demo.log"
	@$(PYTHON) -m meas.progress $(DEMO_RUN) --end-ns $(DEMO_NS) & watcher=$$!; \
	$(SIGNOFF) sim signoff/dart.toml code --corner tt --samples 0 > $(BUILD)/demo.log 2>&1; status=$$?; \
	kill $$watcher 2>/dev/null; wait $$watcher 2>/dev/null; \
	cat $(BUILD)/demo.log; \
	test $$status -eq 0 || { echo "demo: the simulation failed (exit status $$status)"; exit 1; }
	$(PYTHON) -m meas.transfer $(DEMO_RUN) $(BUILD)/transfer.png

# Datasheet plots from the last whole run of signoff run signoff/dart.toml (build/signoff/dart)
datasheet:
	$(PYTHON) -m meas.datasheet --run $(BUILD)/signoff/dart --limits signoff/dart.limits.toml --out docs/plots

# Each block's shortest bench at the crossing corners, two at a time
crossings: | $(BUILD)
	$(PYTHON) benches/blocks/crossings.py $(BUILD)/crossings.md

# The codes across E0's boundary at every corner, three runs at once (CI runs ss_cold)
BOUNDARY_CORNERS = tt ss_cold ff_hot
boundary-codes: logic layout | $(BUILD)
	pids=""; for corner in $(BOUNDARY_CORNERS); do \
	  signoff sim signoff/dart.toml boundary_codes --corner $$corner --out $(BUILD)/boundary_codes/$$corner \
	    > $(BUILD)/boundary_codes_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(BUILD)/boundary_codes_*.log; exit $$status

# Drawn core: Magic in batch, one GDS a block in build/layout
layout:
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && rm -f $(addsuffix .gds,$(DRAWN)) && \
	  $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/dart_core.tcl < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep "Magic DRC" $(BUILD)/layout/magic.log
	@for cell in $(DRAWN); do test -s $(BUILD)/layout/$$cell.gds || { echo "layout: no $$cell.gds"; exit 1; }; done

# Pictures of the drawn blocks
layout-plots: layout
	$(KLAYOUT) -zz -r docs/layout/plot_layout.py -rd source=$(BUILD)/layout -rd target=docs/layout -rd cells="$(DRAWN)"

# Control logic through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh
	$(PYTHON) -m meas.flow --measure --work $(BUILD)/flow

# Sign-off of every configuration, then the list of what is still open
# The first configuration prints as it runs. The others run beside it, to fill the cores that its last
# benches leave idle, and their logs follow it.
signoff: logic layout | $(BUILD)
	@status=0; first=$(firstword $(CONFIGS)); others="$(wordlist 2,$(words $(CONFIGS)),$(CONFIGS))"; \
	for config in $$others; do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config, beside $$first, into $(BUILD)/signoff-$$name.log"; \
	  rm -f $(BUILD)/signoff-$$name.status; \
	  ( $(SIGNOFF) run $$config > $(BUILD)/signoff-$$name.log 2>&1; echo $$? > $(BUILD)/signoff-$$name.status ) & \
	done; \
	echo "== signoff run $$first"; \
	$(SIGNOFF) run $$first || status=$$?; \
	wait; \
	for config in $$others; do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(BUILD)/signoff-$$name.log; \
	  code=$$(cat $(BUILD)/signoff-$$name.status 2>/dev/null || echo 1); \
	  test "$$code" -eq 0 || status=$$code; \
	done; \
	echo "== signoff/pending"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(nothing is pending)"; fi; \
	exit $$status

check: test signoff

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
