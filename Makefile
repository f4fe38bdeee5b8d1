# coil-span

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
BENCHES = gain lna stability power p1db bias
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all characterise check test signoff plots clean

all: characterise

# Print every bench at one corner
characterise:
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim signoff/lna.toml $$bench --corner $(CORNER) || exit 1; \
	done

check: test signoff

test:
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off on every configuration
signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Remake the datasheet plots from the lna bench at tt
plots:
	$(SIGNOFF) sim signoff/lna.toml lna --corner tt --samples 0
	$(PYTHON) doc/plots.py build/signoff/lna.sim.lna/spec/lna/tt doc

clean:
	rm -rf build spec
