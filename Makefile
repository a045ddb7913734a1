# Dart-Stretch build

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
IVERILOG_FLAGS := -g2012 -Wall
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := dart_cap dart_reset dart_latch dart_sink dart_source

.PHONY: all logic logic-bench logic-test test demo crossings layout layout-plots flow check signoff clean

all: logic

# Control logic for d_cosim
# ngspice's ivlng loads this file: sim_args=["$ROOT/build/dart_ctrl.vvp"]
logic: $(BUILD)/dart_ctrl.vvp

$(BUILD)/dart_ctrl.vvp: rtl/dart_ctrl.sv | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dart_ctrl -o $@ $<

# Control logic bench
logic-bench: $(BUILD)/dart_ctrl_tb.vvp

$(BUILD)/dart_ctrl_tb.vvp: tests/rtl/dart_ctrl_tb.sv rtl/dart_ctrl.sv model/dart_gate.sv | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dart_ctrl_tb -o $@ $^

logic-test: $(BUILD)/dart_ctrl_tb.vvp
	$(VVP) -n $<

# Tests of the measurements and the logic
test: logic
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# Seven conversions of the whole interpolator at the typical corner
demo: logic
	$(SIGNOFF) sim signoff/dart.toml code --corner tt --samples 0 > $(BUILD)/demo.log 2>&1 || { cat $(BUILD)/demo.log; exit 1; }
	$(PYTHON) -m meas.transfer $(BUILD)/signoff/dart.sim.code/spec/code/tt $(BUILD)/transfer.png

# Each block's shortest bench at the crossing corners, two at a time
crossings: | $(BUILD)
	$(PYTHON) benches/blocks/crossings.py $(BUILD)/crossings.md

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
signoff: logic layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=$$?; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
