# coil-span

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
CORNERS = tt ss_hot ss_cold ff_cold
BENCHES = gain lna hold stability power p1db bias model

KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all characterise check test touchstone model twotone modetone modelmodetone corners signoff layout plots clean

all: characterise

# Print every bench at one corner
characterise: layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim signoff/lna.toml $$bench --corner $(CORNER) || exit 1; \
	done

# Run the tests beside the sign-off, which takes far longer, and print their log after the sign-off's
check: model layout
	@mkdir -p build
	@{ $(MAKE) --no-print-directory test > build/test.log 2>&1; echo $$? > build/test.status; } & \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait; \
	echo "== make test"; \
	cat build/test.log; \
	[ $$status -eq 0 ] && [ "$$(cat build/test.status)" = 0 ]

test: touchstone
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

# Write the trimmed two-port and the differential four-ports in both modes at every corner for the tests
touchstone: layout
	rm -rf build/touchstone
	mkdir -p build/touchstone
	$(SIGNOFF) sim signoff/lna.toml lna --samples 0
	@for corner in $(CORNERS); do \
		run=build/signoff/lna.sim.lna/spec/lna/$$corner; \
		cp $$run/lna_$$corner.s2p $$run/lna_$${corner}_figures.txt build/touchstone/ || exit 1; \
	done
	$(SIGNOFF) sim signoff/dlna.toml dlna --samples 0
	@for corner in $(CORNERS); do \
		run=build/signoff/dlna.sim.dlna/spec/dlna/$$corner; \
		for mode in high low; do \
			cp $$run/dlna_$${mode}_$$corner.s4p $$run/dlna_$${mode}_$${corner}_figures.txt build/touchstone/ || exit 1; \
		done; \
	done

# Compile the Verilog-A models
model: build/model/lna.osdi build/model/dlna_half.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o $@

build/model/dlna_half.osdi: model/dlna_half.va
	mkdir -p build/model
	openvaf model/dlna_half.va -o $@

# Fit the model at tt and drive two tones into the transistors beside it, about 3 minutes
twotone: layout
	COILSPAN_TRANSISTOR_TWO_TONE=1 $(SIGNOFF) sim signoff/lna.toml model --corner tt

# Repeat the differential mode change with a -40 dBm 7 GHz tone at tt, about 20 minutes on the extracted core
# The deck takes the mode bench's header and cells, since it is no bench of signoff/dlna.toml.
MODE_RUN = build/signoff/dlna.sim.mode/spec/mode/tt
modetone:
	$(SIGNOFF) sim signoff/dlna.toml mode --corner tt
	rm -rf build/modetone
	mkdir -p build/modetone
	cp $(MODE_RUN)/cells.spice build/signoff/dlna.sim.mode/spice/.spiceinit build/modetone/
	{ sed -n '1,/^\.include cells.spice/p' $(MODE_RUN)/run.sp; \
	  echo ".include $(CURDIR)/spice/dlna.spice"; \
	  echo ".include $(CURDIR)/benches/dlna_fixture.spice"; \
	  sed '1,/^\.include benches\/dlna_fixture.spice/d' benches/dlna_mode_tone.sp; } > build/modetone/dlna_mode_tone.sp
	cd build/modetone && ngspice -b dlna_mode_tone.sp > ngspice.log 2>&1
	tclsh benches/dlna_mode.tcl --tone build/modetone

# Repeat the mode change with the same tone on the differential model fitted at tt, about 6 minutes
# The model bench fits the card at tt; the table that follows reads window by window as modetone's.
MODEL_RUN = build/signoff/dlna.sim.model/spec/model/tt
modelmodetone: build/model/dlna_half.osdi
	$(SIGNOFF) sim signoff/dlna.toml model --corner tt
	rm -rf build/modelmodetone
	mkdir -p build/modelmodetone
	{ echo ".model dlna_half_fit dlna_half"; grep -h '^+' $(MODEL_RUN)/model_parameters.txt $(MODEL_RUN)/model_low_parameters.txt; } > build/modelmodetone/model_card.spice
	sed 's#^\.include spice/#.include $(CURDIR)/spice/#' benches/dlna_model_mode_tone.sp > build/modelmodetone/dlna_model_mode_tone.sp
	cd build/modelmodetone && ngspice -b dlna_model_mode_tone.sp > ngspice.log 2>&1
	tclsh benches/dlna_mode.tcl --tone build/modelmodetone

# Write the datasheets' corner tables from the last whole runs of signoff/lna.toml and signoff/dlna.toml
corners:
	$(PYTHON) doc/corners.py signoff/lna.toml build/signoff/lna/spec/values.csv doc/corners.rst
	$(PYTHON) doc/corners.py signoff/dlna.toml build/signoff/dlna/spec/values.csv doc/dlna_corners.rst

# Run the whole sign-off on every configuration
# signoff/dlna.toml runs beside the other three, since a few long transients hold it up. Those three
# follow one another, and each drawn core's layout fault builds its GDS under the PCell lock below.
signoff: layout
	@mkdir -p build
	@echo "== $(SIGNOFF) run signoff/dlna.toml, beside the other configurations (its log follows theirs)"
	@{ $(SIGNOFF) run -j 6 signoff/dlna.toml > build/signoff_dlna.log 2>&1; echo $$? > build/signoff_dlna.status; } & \
	status=0; \
	for config in signoff/lna.toml signoff/lna_core.toml signoff/dlna_core.toml; do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run -j 3 $$config || status=1; \
	done; \
	wait; \
	echo "== $(SIGNOFF) run signoff/dlna.toml"; \
	cat build/signoff_dlna.log; \
	[ $$status -eq 0 ] && [ "$$(cat build/signoff_dlna.status)" = 0 ]

# Draw the cores from the kit's cells
# Each build holds a lock, because the kit's PCell library writes its code to a fixed file under /tmp,
# and the sign-off builds a layout fault's copy while another may be building.
PCELL_LOCK = flock /tmp/coilspan-pcell.lock

# Each script writes its LEF abstract beside its GDS.
layout: build/gds/lna_core.gds build/gds/lna_core.lef build/gds/dlna_core.gds build/gds/dlna_core.lef

build/gds/lna_core.gds build/gds/lna_core.lef &: layout/lna_core.py layout/draw.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PCELL_LOCK) $(KLAYOUT) -zz -r layout/lna_core.py

build/gds/dlna_core.gds build/gds/dlna_core.lef &: layout/dlna_core.py layout/draw.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PCELL_LOCK) $(KLAYOUT) -zz -r layout/dlna_core.py

# Remake both datasheets' plots from their benches at tt, and the layout pictures
plots: layout
	$(SIGNOFF) sim signoff/lna.toml lna --corner tt --samples 0
	$(SIGNOFF) sim signoff/lna.toml stability --corner tt
	COILSPAN_TRANSISTOR_TWO_TONE=1 $(SIGNOFF) sim signoff/lna.toml model --corner tt
	$(PYTHON) doc/plots.py build/signoff/lna.sim.lna/spec/lna/tt build/signoff/lna.sim.stability/spec/stability/tt doc \
		build/signoff/lna.sim.lna/spec/lna/tt/lna_tt.s2p build/signoff/lna.sim.model/spec/model/tt
	$(SIGNOFF) sim signoff/dlna.toml dlna --corner tt --samples 0
	$(SIGNOFF) sim signoff/dlna.toml stability --corner tt
	$(SIGNOFF) sim signoff/dlna.toml model --corner tt
	$(SIGNOFF) sim signoff/dlna.toml model_low --corner tt
	$(PYTHON) doc/dlna_plots.py build/signoff/dlna.sim.dlna/spec/dlna/tt build/signoff/dlna.sim.stability/spec/stability/tt \
		build/signoff/dlna.sim.model/spec/model/tt build/signoff/dlna.sim.model_low/spec/model_low/tt doc
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/picture.py
	CORE_GDS=build/gds/dlna_core.gds CORE_PNG=doc/dlna_layout.png CORE_PNG_WIDTH=640 CORE_PNG_HEIGHT=680 \
		KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/picture.py

clean:
	rm -rf build spec
