# ----------------------------------------------------------------
# Makefile
# Build, main run and tests of the range gate
# ----------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build

.PHONY: all setup rtl stimulus run test pytest signoff pending clean

all: rtl

# ---------------------------------------------------------------- set-up
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- logic
rtl: $(BUILD)/rtl/rangegate_cal.vvp

$(BUILD)/rtl/rangegate_cal.vvp: rtl/rangegate_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- generated stimulus
stimulus:
	$(PYTHON) -m rangegate.stimulus > benches/top_stimulus.inc

# ---------------------------------------------------------------- main run
run: setup rtl
	$(SIGNOFF) sim signoff/rangegate.toml top --corner tt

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

clean:
	rm -rf $(BUILD)
