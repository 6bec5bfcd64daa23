PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/vigiq.sim
LOOP_RUN := $(SIM).loop/spec/loop/tt
TUNING_RUN := $(SIM).tuning/spec/tuning/tt
MODEL_RUN := $(SIM).model/spec/model/tt
PLOTS := build/plots

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/layout/qvco_core.gds
CORE_PEX := build/layout/qvco_core.pex.spice

.PHONY: all prerequisites build layout layout-plot flow datasheet loop-typical lock-plot plots-refresh tuning-plot phase-noise-plot check test signoff iq-stats iq-budget pending

all: lock-plot

prerequisites:
	@for tool in ngspice magic signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed; see Set-up in README.md"; exit 1; }; done
	@test -f "$(MAGIC_RC)" || { echo "no sky130A Magic set-up at $(MAGIC_RC); set PDK_ROOT"; exit 1; }
	@$(PYTHON) -c "import numpy, scipy, matplotlib" 2>/dev/null || \
	  { echo "numpy, scipy or matplotlib is missing: $(PYTHON) -m pip install -r requirements.txt"; exit 1; }

# The controller through the stock OpenROAD flow, into build/flow; the signoff bench runs the same script.
flow:
	flow/run.sh

# The datasheet's tables from the run folders of signoff run, named by DATASHEET_RUN
datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "name the run: make datasheet DATASHEET_RUN='CI run of commit abc1234'"; exit 1; }
	$(PYTHON) -m vigiq.datasheet --run "$(DATASHEET_RUN)" build/signoff/vigiq build/signoff/qvco_core

build: prerequisites layout
	$(PYTHON) -m compileall -q vigiq model

# The drawn core, from the kit's generators; Magic's batch mode goes on after a Tcl error,
# so the log is checked as well as the GDS. The benches simulate signoff's extraction with
# each transistor's fingers merged back into one device.
layout: prerequisites $(CORE_PEX)

# a picture of the drawn core; KLayout's Python module is in the EDA Python
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout-plot: $(CORE_GDS)
	@mkdir -p $(PLOTS)
	$(KLAYOUT_PYTHON) layout/plot.py $(PLOTS)/qvco_core_layout.png $(CORE_GDS)

$(CORE_PEX): $(CORE_GDS) layout/merge_fingers.py spice/qvco_core.spice
	signoff extract -D pex= --out build/layout/extract --to build/layout signoff/qvco_core.toml qvco_core
	$(PYTHON) layout/merge_fingers.py build/layout/qvco_core.spice $@

$(CORE_GDS): layout/qvco_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/qvco_core.tcl < /dev/null > build/layout.log 2>&1 || \
	  { cat build/layout.log; exit 1; }
	@if grep -q "^Error\|Error while reading\|invalid command" build/layout.log; then \
	  grep "Error\|invalid" build/layout.log; rm -f $@; exit 1; fi
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# The typical closed loop keeps up to three runs going, about 10 minutes on three free cores
# (LOOP_WORKERS=1 runs them one at a time, about 21 minutes). Each sub-run is listed as it
# ends, and signoff's own output follows at the end. signoff sim exits 1 while a pending
# row of the bench is missed, so the verdict comes from the bench's figures and the rows.
loop-typical: build
	@echo "loop bench at tt, about 10 minutes on three cores; signoff's output goes to build/loop-typical.log"
	@mkdir -p build
	@signoff sim signoff/vigiq.toml loop --corner tt > build/loop-typical.log 2>&1 & sim=$$!; \
	  sleep 5; tail -F -n +1 --pid=$$sim $(LOOP_RUN)/progress.log 2>/dev/null; \
	  wait $$sim; echo "signoff sim exited $$?"
	@cat build/loop-typical.log
	@$(PYTHON) -m vigiq.loop verdict $(SIM).loop/spec signoff/vigiq.limits.toml signoff/pending

lock-plot: loop-typical
	$(PYTHON) -m vigiq.plot_lock $(LOOP_RUN)/lock.csv $(PLOTS)/lock_transient.png

# the only target that rewrites the committed pictures
plots-refresh: loop-typical $(TUNING_RUN) $(MODEL_RUN)
	$(PYTHON) -m vigiq.plot_lock $(LOOP_RUN)/lock.csv doc/plots/lock_transient.png
	$(KLAYOUT_PYTHON) layout/plot.py doc/plots/qvco_core_layout.png $(CORE_GDS)
	$(PYTHON) -m vigiq.plot_tuning $(TUNING_RUN) doc/plots/tuning_curves.png
	$(PYTHON) -m model.plot $(MODEL_RUN)/phase_noise.csv doc/plots/phase_noise.png

$(TUNING_RUN):
	signoff sim signoff/vigiq.toml tuning --corner tt

tuning-plot: build $(TUNING_RUN)
	$(PYTHON) -m vigiq.plot_tuning $(TUNING_RUN) $(PLOTS)/tuning_curves.png

$(MODEL_RUN):
	signoff sim signoff/vigiq.toml model --corner tt

phase-noise-plot: build $(MODEL_RUN)
	$(PYTHON) -m model.plot $(MODEL_RUN)/phase_noise.csv $(PLOTS)/phase_noise.png

check: build test signoff iq-stats pending

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, since the whole is bound by the cores' CPU time: one after
# another, each left cores idle in its last minutes while its longest benches ended. The main
# configuration prints as it runs; the others write to build/signoff_NAME.log, which is printed
# when all have ended. The target fails if any of them fails.
MAIN_CONFIG := signoff/vigiq.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
signoff:
	@mkdir -p build
	@pids=""; for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	  done; \
	  signoff run $(MAIN_CONFIG); status=$$?; \
	  for pid in $$pids; do wait $$pid || status=1; done; \
	  for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config, run beside $(MAIN_CONFIG) (build/signoff_$$name.log):"; cat build/signoff_$$name.log; \
	  done; \
	  exit $$status

# Each pair's lag error over the qvco bench's samples, from the run folders that signoff run
# left in build/signoff/vigiq. It comes after the signoff target, which stops check on a failure.
iq-stats:
	$(PYTHON) -m vigiq.iq_stats build/signoff/vigiq

# The I/Q budget by source at one corner, about 18 CPU minutes on three cores: one device shifted
# at a time at the band and lock voltage that the controller's rules pick. signoff sim judges no
# row in this mode, so the table itself tells whether the run came through.
BUDGET_CORNER ?= slow
BUDGET_TABLE := $(SIM).qvco/spec/qvco/$(BUDGET_CORNER)/iq_budget.txt
iq-budget: build
	@echo "I/Q budget at $(BUDGET_CORNER); signoff's output goes to build/iq_budget_$(BUDGET_CORNER).log"
	@QVCO_RUN=budget BUDGET_WORKERS=3 signoff sim signoff/vigiq.toml qvco --corner $(BUDGET_CORNER) --samples 0 \
	  > build/iq_budget_$(BUDGET_CORNER).log 2>&1; status=$$?; \
	  test -s $(BUDGET_TABLE) || { tail -20 build/iq_budget_$(BUDGET_CORNER).log; \
	  echo "the budget run failed (signoff sim exited $$status)"; exit 1; }
	cp $(BUDGET_TABLE) build/iq_budget_$(BUDGET_CORNER).txt
	@cat build/iq_budget_$(BUDGET_CORNER).txt

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The controller's start-up timing on transistors, kept out of CI: the bias enable edge with the
# core off, then kicks 5 and 6 read at the controller's own times. Both temperature ends of ss,
# 1.71 V with high R and C run one after the other, each about 13 minutes on two cores.
# A failed case still leaves its logs in build/startup-sequence/ and fails the target.
.PHONY: startup-sequence
startup-sequence: build
	@mkdir -p build/startup-sequence
	@status=0; for temp in -40 125; do \
	  folder=build/signoff/crossings.sim.startup/spec/startup/slow_cold_temp_$$temp.0; \
	  STARTUP_RUN=sequence signoff sim signoff/crossings.toml startup --corner slow_cold --at temp=$$temp \
	    > build/startup-sequence/signoff_$$temp.log 2>&1 || status=1; \
	  mkdir -p build/startup-sequence/$$temp; cp $$folder/*.log $$folder/*.sp build/startup-sequence/$$temp/; \
	  cat build/startup-sequence/$$temp/command.log; \
	done; exit $$status

# The pump's offset budget by device group at tt, slow and fast, one corner after the other,
# each 10 to 20 minutes on three cores: every group's thresholds shifted in turn at codes 0
# and 31 with out at both ends of the pump's range. signoff sim judges no row in this mode,
# so the tables tell whether the runs came through.
PUMP_BUDGET_RUN := $(SIM).pump_match/spec/pump_match
.PHONY: pump-budget
pump-budget: build
	@echo "pump offset budget at tt, slow and fast; signoff's output goes to build/pump_budget_CORNER.log"
	@for corner in tt slow fast; do \
	  PUMP_MATCH_RUN=budget BUDGET_WORKERS=3 signoff sim signoff/vigiq.toml pump_match --corner $$corner --samples 0 \
	    > build/pump_budget_$$corner.log 2>&1; status=$$?; \
	  test -s $(PUMP_BUDGET_RUN)/$$corner/pump_budget.txt || { tail -20 build/pump_budget_$$corner.log; \
	    echo "the budget run failed at $$corner (signoff sim exited $$status)"; exit 1; }; \
	  cp $(PUMP_BUDGET_RUN)/$$corner/pump_budget.txt build/pump_budget_$$corner.txt; \
	  cat build/pump_budget_$$corner.txt; echo; done
