SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HEADLINE := sparams power wakeup system

.PHONY: all build test unit signoff tables clean

all: build
	@for bench in $(HEADLINE); do \
	  $(SIGNOFF) sim signoff/elmpa47.toml $$bench --corner tt || exit 1; \
	done
	@cat spec/table.md 2>/dev/null || true

DUT_NODES := RFIN RFOUT VCC VCCO VDD 0 EN TRIM CODE4 CODE3 CODE2 CODE1 CODE0 IREF IBIAS CMP_CLK CMP_OUT
# last compression level, the full-swing window
FULL_SWING := 144n 160n

build: build/elmpa47_ctrl.vvp build/lvmos_stress.sp build/vce_stress.sp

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
	$(PYTHON) scripts/hbt_tables.py doc/hbt_tables.md

clean:
	rm -rf build spec
