SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HEADLINE := sparams power wakeup system

.PHONY: all build test unit signoff cputime tables clean review-r4 review-r7

all: build
	@for bench in $(HEADLINE); do \
	  $(SIGNOFF) sim signoff/elmpa47.toml $$bench --corner tt --samples 0 > build/$$bench.tt.log \
	    || echo "$$bench: a row is missed or not measured, see build/$$bench.tt.log"; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(HEADLINE); do tail -n +3 build/signoff/elmpa47.sim.$$bench/spec/table.md || exit 1; done

DUT_NODES := RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT
# the compression bench sets these vectors to its last level
FULL_SWING := full_swing_start full_swing_stop

build: build/elmpa47_ctrl.vvp build/lvmos_stress.sp build/vce_stress.sp

build/lvmos_stress.sp build/lvmos_save.sp &: scripts/stress.py $(wildcard cells/*.sp)
	@mkdir -p build
	$(PYTHON) scripts/stress.py lvmos build/lvmos_stress.sp --save build/lvmos_save.sp --nodes "$(DUT_NODES)"

build/vce_stress.sp build/vce_save.sp &: scripts/stress.py $(wildcard cells/*.sp)
	@mkdir -p build
	$(PYTHON) scripts/stress.py vce build/vce_stress.sp --save build/vce_save.sp --nodes "$(DUT_NODES)" --window "$(FULL_SWING)"

build/elmpa47_ctrl.vvp: rtl/elmpa47_ctrl.sv rtl/elmpa47_ctrl_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(PYTHON) scripts/cputime.py run build/$$(basename $$config .toml).cpu.json -- \
	    $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# CPU minutes of every bench run of the last `make signoff`
cputime:
	$(PYTHON) scripts/cputime.py report $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) \
	  $(foreach config,$(CONFIGS),--record build/$(basename $(notdir $(config))).cpu.json)

tables:
	$(PYTHON) scripts/hbt_tables.py --output doc/hbt_tables.md

clean:
	rm -rf build spec

# Design-review runs too long for CI; their results are recorded in doc/design_review.rst.
R4_IREF := 3.1055 3.1152 3.1250 3.1348 3.1445

review-r4: build
	@for iref in $(R4_IREF); do \
	  $(SIGNOFF) sim signoff/elmpa47.toml trim --corner tt --samples 0 --at iref_ma=$$iref 2>&1 | head -n 1; \
	done

# The bench's own post reads 10 ns levels, so the 20 ns record is read again here.
review-r7: build
	-$(SIGNOFF) sim signoff/elmpa47.toml compression --corner tt --at t_level=20n
	SIGNOFF_DIR=$$(ls -d build/signoff/elmpa47.sim.compression/spec/compression/tt*) \
	  $(PYTHON) scripts/rfmeas.py compression compression.txt levels.txt 46.8e9 20e-9
