SHELL := /bin/bash
space := $(subst ,, )
comma := ,
.SHELLFLAGS := -o pipefail -c
# Every recipe, and the bench post scripts that signoff starts, run the project's venv first on PATH.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HEADLINE := sparams power wakeup system

.PHONY: all build test unit signoff cputime tables clean logic flow review-r4 review-r7 review-r12 review-crossed \
	layout-png model-sweeps plots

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

$(VENV)/requirements.txt: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r $<
	cp $< $@

build: $(VENV)/requirements.txt build/elmpa47.osdi build/elmpa47_ctrl.vvp build/lvmos_stress.sp build/vce_stress.sp build/loops_macro.sp build/gds/pa_out_core.gds

# loop break: top of the cas_bias sense divider
LOOP_BREAKS := cas_bias.xrd1.1

# the drawn core, from the kit's PCells (KLayout) placed and wired with gdstk
build/gds/pa_out_core.gds: layout/pa_out_core.py layout/pcells.py | $(VENV)/requirements.txt
	$(PYTHON) layout/pa_out_core.py --output $@

# layout picture for the README, not run in CI
layout-png: build/gds/pa_out_core.gds
	$(PYTHON_EXE) layout/snapshot.py $< doc/pa_out_core.png

build/loops_macro.sp: scripts/loops.py $(wildcard cells/*.sp) | $(VENV)/requirements.txt
	@mkdir -p build
	$(PYTHON) scripts/loops.py copy $@ $(LOOP_BREAKS)

build/lvmos_stress.sp build/lvmos_save.sp &: scripts/stress.py $(wildcard cells/*.sp) | $(VENV)/requirements.txt
	@mkdir -p build
	$(PYTHON) scripts/stress.py lvmos build/lvmos_stress.sp --save build/lvmos_save.sp --nodes "$(DUT_NODES)"

build/vce_stress.sp build/vce_save.sp &: scripts/stress.py $(wildcard cells/*.sp) | $(VENV)/requirements.txt
	@mkdir -p build
	$(PYTHON) scripts/stress.py vce build/vce_stress.sp --save build/vce_save.sp --nodes "$(DUT_NODES)" --window "$(FULL_SWING)"

build/elmpa47.osdi: model/elmpa47.va
	@mkdir -p build
	openvaf $< -o $@

build/elmpa47_ctrl.vvp: rtl/elmpa47_ctrl.sv rtl/elmpa47_ctrl_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# the controller's Icarus benches around the replica, and the replica against the Verilog-A model
logic: $(VENV)/requirements.txt build/elmpa47.osdi
	$(PYTHON) scripts/logic.py run build/logic

test: build unit signoff

unit: $(VENV)/requirements.txt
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

# the controller through the kit's OpenROAD flow: its slack and violations, logs in build/flow
flow:
	$(PYTHON) scripts/flow.py run build/flow

tables:
	$(PYTHON) scripts/hbt_tables.py --output doc/hbt_tables.md

clean:
	rm -rf build spec

# Design-review runs too long for CI; their results are recorded in doc/design_review.rst.
R4_IREF := 6.2109 6.2305 6.2500 6.2695 6.2891

review-r4: build
	@for iref in $(R4_IREF); do \
	  $(SIGNOFF) sim signoff/elmpa47.toml trim --corner tt --samples 0 --at iref_ma=$$iref 2>&1 | sed -n 1p; \
	done

# P1dB with the compression bench's level length and with twice it, which must agree within 0.1 dB
R7_LEVELS := 4n 8n
R7_CORNERS := tt slow_hot

review-r7: build
	@mkdir -p build/review-r7
	@for corner in $(R7_CORNERS); do \
	  for level in $(R7_LEVELS); do \
	    $(SIGNOFF) sim signoff/elmpa47.toml compression --corner $$corner --samples 0 --at t_level=$$level \
	      --out build/review-r7/$$corner-$$level > build/review-r7/$$corner-$$level.log 2>&1; \
	  done; \
	  $(PYTHON) -c 'import re, sys; \
	    values = [float(re.search(r"p1db_out_dbm=([-+.0-9e]+)", open(path).read())[1]) for path in sys.argv[2:]]; \
	    print(sys.argv[1], " ".join(f"{value:.3f}" for value in values), "dBm, difference", \
	          f"{values[1] - values[0]:+.3f} dB", "agrees" if abs(values[1] - values[0]) <= 0.1 else "DISAGREES")' \
	    $$corner $(foreach level,$(R7_LEVELS),build/review-r7/$$corner-$(level).log); \
	done

# S21 with the core's feed lines at half and one and a half times their drawn inductance
R12_SCALES := 0.5,1,1.5

review-r12: build
	$(SIGNOFF) sim signoff/elmpa47.toml sparams --corner tt,slow_hot --samples 0 --at feed_scale=$(R12_SCALES) -j 2 \
	  --out build/review-r12 > build/review-r12.log 2>&1 || echo "sparams: a row is missed at some feed scale"
	@grep '^sparams' build/review-r12.log

# Crossed corners, once outside CI: each short bench at slow and cold with the high supply, fast and
# hot with the low supply, and passives against transistors. Results in doc/design_review.rst.
CROSSED := slow_cold_high fast_hot_low passives_slow passives_fast
CROSSED_BENCHES := sparams power wakeup refpins loops startup

review-crossed: build
	@for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
	  $(SIGNOFF) sim review/crossed.toml $$bench --corner $$corner --samples 0 -j 2 \
	    --out build/crossed/$$bench.$$corner > build/crossed.$$bench.$$corner.log 2>&1 \
	    || echo "$$bench $$corner: a row is missed or the run failed"; \
	  sed -n 1p build/crossed.$$bench.$$corner.log; \
	done; done

# Full compression, trim-code and wake-up curves from the model at each corner, its parameters from
# the model bench's block runs there. Results in doc/datasheet.md.
CORNERS := tt slow_cold slow_hot fast_cold fast_hot

model-sweeps: build
	$(SIGNOFF) sim signoff/elmpa47.toml model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 \
	  --out build/model-sweeps/runs > build/model-sweeps.log 2>&1 || { cat build/model-sweeps.log; exit 1; }
	@sed -n 1,5p build/model-sweeps.log
	@for corner in $(CORNERS); do \
	  echo "$$corner: $$($(PYTHON) scripts/model.py sweep build/model-sweeps/runs/spec/model/$$corner build/model-sweeps/$$corner)" \
	    || exit 1; \
	done

# The datasheet's plots: transistor benches at tt and slow_hot with their records written, and the
# model sweeps. Needs matplotlib, which CI does not install.
PLOT_CORNERS := tt,slow_hot

plots: model-sweeps
	@mkdir -p build/plots
	$(SIGNOFF) sim signoff/elmpa47.toml sparams --corner $(PLOT_CORNERS) --samples 0 -j 2 --at plot=1 \
	  --out build/plots/sparams > build/plots/sparams.log 2>&1 || echo "sparams: a row is missed, see build/plots/sparams.log"
	$(SIGNOFF) sim signoff/elmpa47.toml wakeup --corner $(PLOT_CORNERS) --samples 0 -j 2 \
	  --out build/plots/wakeup > build/plots/wakeup.log 2>&1 || echo "wakeup: a row is missed, see build/plots/wakeup.log"
	$(SIGNOFF) sim signoff/elmpa47.toml trim --corner tt --samples 0 --at plot=1 \
	  --out build/plots/trim > build/plots/trim.log 2>&1 || echo "trim: a row is missed, see build/plots/trim.log"
	$(PYTHON) scripts/plots.py build doc
