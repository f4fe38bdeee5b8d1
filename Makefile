# coil-span

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
BENCHES = gain lna stability power p1db bias
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all characterise check test signoff clean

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

clean:
	rm -rf build spec
