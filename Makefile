# ----------------------------------------------------------------
# Makefile
# Build, main run and tests of the range gate
# ----------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build

.PHONY: all setup rtl logic logic-bench logic-reset logic-flow stimulus run test pytest signoff pending datasheet clean

all: rtl

# ---------------------------------------------------------------- set-up
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- logic
RTL_BUILD := $(BUILD)/rtl
IVERILOG  := iverilog -g2012
VVP       := vvp -n

rtl: $(RTL_BUILD)/rangegate_logic.vvp

$(RTL_BUILD):
	@mkdir -p $@

# read by d_cosim in every deck that includes spice/rangegate_logic.spice
$(RTL_BUILD)/rangegate_logic.vvp: rtl/rangegate_cal_cosim.sv rtl/rangegate_cal.sv | $(RTL_BUILD)
	$(IVERILOG) -s rangegate_cal_cosim -o $@ $^

$(RTL_BUILD)/rangegate_cal_tb.vvp: rtl/rangegate_cal.sv tb/rangegate_cal_tb.sv | $(RTL_BUILD)
	$(IVERILOG) -s rangegate_cal_tb -o $@ $^

$(RTL_BUILD)/rangegate_cal_reset_tb.vvp: rtl/rangegate_cal.sv tb/rangegate_cal_reset_tb.sv | $(RTL_BUILD)
	$(IVERILOG) -s rangegate_cal_reset_tb -o $@ $^

# The figures carry pass or fail; a crash or a missing figure line fails.
logic-bench: $(RTL_BUILD)/rangegate_cal_tb.vvp
	@$(VVP) $< > $(RTL_BUILD)/rangegate_cal_tb.log; status=$$?; \
	cat $(RTL_BUILD)/rangegate_cal_tb.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(RTL_BUILD)/rangegate_cal_tb.log

logic-reset: $(RTL_BUILD)/rangegate_cal_reset_tb.vvp
	@$(VVP) $< > $(RTL_BUILD)/rangegate_cal_reset_tb.log; status=$$?; \
	cat $(RTL_BUILD)/rangegate_cal_reset_tb.log; \
	test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' $(RTL_BUILD)/rangegate_cal_reset_tb.log

logic: logic-bench logic-reset

logic-flow:
	@PROJECT_ROOT=$(CURDIR) flow/rangegate_cal/run_flow.sh

# ---------------------------------------------------------------- generated stimulus
stimulus:
	$(PYTHON) -m rangegate.stimulus > benches/top_stimulus.inc

# ---------------------------------------------------------------- main run
run: setup rtl
	$(SIGNOFF) sim signoff/rangegate.toml top --corner tt
	@echo "== delay against code after calibration, tt, schematic"
	@cat $(BUILD)/signoff/rangegate.sim.top/spec/top/tt/sweep.csv

# ---------------------------------------------------------------- tests
test: pytest signoff pending

pytest: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- datasheet tables and plots
datasheet:
	$(PYTHON) -m rangegate.datasheet $(BUILD)/signoff/rangegate/spec

clean:
	rm -rf $(BUILD)
