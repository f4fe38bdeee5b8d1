# coil-span

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
BENCHES = gain lna stability power p1db bias
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all characterise check test signoff layout plots clean

all: characterise

# Print every bench at one corner
characterise: layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim signoff/lna.toml $$bench --corner $(CORNER) || exit 1; \
	done

check: test signoff

test:
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off on every configuration
signoff: layout
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Draw the core from the kit's cells
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/lna_core.py

# Remake the datasheet plots from the lna and stability benches at tt, and the layout picture
plots: layout
	$(SIGNOFF) sim signoff/lna.toml lna --corner tt --samples 0
	$(SIGNOFF) sim signoff/lna.toml stability --corner tt
	$(PYTHON) doc/plots.py build/signoff/lna.sim.lna/spec/lna/tt build/signoff/lna.sim.stability/spec/stability/tt doc
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/picture.py

clean:
	rm -rf build spec
