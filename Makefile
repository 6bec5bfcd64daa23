PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/vigiq.sim.loop/spec/loop/tt

.PHONY: all build loop-typical check test signoff pending

all: build loop-typical

build:
	$(PYTHON) -m compileall -q vigiq

# signoff sim exits 1 while model_agreement, a row of the same bench, has no model to print it.
# The verdict is signoff run's; here a missing lock table still stops the target.
loop-typical: build
	-signoff sim signoff/vigiq.toml loop --corner tt
	$(PYTHON) -m vigiq.plot_lock $(LOOP_RUN)/lock.csv doc/plots/lock_transient.png

check: build test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
