SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HEADLINE := sparams power wakeup system

.PHONY: all build test unit signoff tables clean review-r4 review-r7 layout-png

all: build
	@for bench in $(HEADLINE); do \
	  $(SIGNOFF) sim signoff/elmpa47.toml $$bench --corner tt --samples 0 > build/$$bench.tt.log \
	    || echo "$$bench: a row is missed or not measured, see build/$$bench.tt.log"; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(HEADLINE); do tail -n +3 build/signoff/elmpa47.sim.$$bench/spec/table.md || exit 1; done

DUT_NODES := RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT
# last compression level, the full-swing window
FULL_SWING := 74n 80n

build: build/elmpa47_ctrl.vvp build/lvmos_stress.sp build/vce_stress.sp build/loops_macro.sp build/gds/pa_out_core.gds

# loop break: top of the cas_bias sense divider
LOOP_BREAKS := cas_bias.xrd1.1

# the drawn core, from the kit's PCells (KLayout) placed and wired with gdstk
build/gds/pa_out_core.gds: layout/pa_out_core.py layout/pcells.py
	$(PYTHON) layout/pa_out_core.py --output $@

# layout picture for the README, not run in CI
layout-png: build/gds/pa_out_core.gds
	$(PYTHON_EXE) layout/snapshot.py $< doc/pa_out_core.png

build/loops_macro.sp: scripts/loops.py $(wildcard cells/*.sp)
	@mkdir -p build
	$(PYTHON) scripts/loops.py copy $@ $(LOOP_BREAKS)

build/lvmos_stress.sp: scripts/stress.py $(wildcard cells/*.sp)
	@mkdir -p build
	$(PYTHON) scripts/stress.py lvmos $@ --nodes "$(DUT_NODES)"

build/vce_stress.sp: scripts/stress.py $(wildcard cells/*.sp)
	@mkdir -p build
	$(PYTHON) scripts/stress.py vce $@ --nodes "$(DUT_NODES)" --window "$(FULL_SWING)"

build/elmpa47_ctrl.vvp: rtl/elmpa47_ctrl.sv rtl/elmpa47_ctrl_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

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
