# Hutloc build and test

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tank layout plots sim test pytest signoff clean crossings hot-start seed10 curves model-records waveforms datasheet-plots varactor-window

all: tank layout

# Generate the tank half from the inductor model
tank: build/tank/hutloc_tank_half.spice

build/tank/hutloc_tank_half.spice: hutloc/inductor.py hutloc/tank.py
	mkdir -p build/tank
	$(PYTHON) -m hutloc.tank --out $@

# Regenerate the committed tank netlist
cells/hutloc_tank_half.spice: build/tank/hutloc_tank_half.spice
	cp $< $@

# Draw the core, the bias block and the buffer, then the assembly of the three and its LEF
BLOCKS := hutloc_core hutloc_bias hutloc_buffer
layout: $(BLOCKS:%=build/gds/%.gds) build/gds/hutloc_assembly.gds build/lef/hutloc_assembly.lef

build/gds/%.gds: layout/%.py layout/drawing.py
	$(PYTHON) layout/$*.py --out $@

build/gds/hutloc_assembly.gds: $(BLOCKS:%=build/gds/%.gds)

build/lef/%.lef: build/gds/%.gds layout/lef.py
	$(PYTHON) layout/lef.py $< --out $@

# Plot the drawn assembly
plots: build/gds/hutloc_assembly.gds
	$(PYTHON) layout/plot.py build/gds/hutloc_assembly.gds doc/layout.png

# Run osc at the typical corner
sim: tank layout
	signoff sim signoff/hutloc.toml osc --corner typical

pytest: tank layout
	$(PYTHON) -m pytest -v tests

# Run every configuration at once and end with each verdict
# The drawn core's checks are mostly single-threaded, so they run beside the whole circuit's
# benches instead of after them.
signoff: tank layout
	@mkdir -p build/signoff-logs
	@status=0; rm -f build/verdicts.txt; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config, log in build/signoff-logs/$$name.log"; \
	  signoff run $$config > build/signoff-logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  echo "$$config: $$(tail -n 1 build/signoff-logs/$$name.log)" >> build/verdicts.txt; \
	done; \
	echo "== pending"; cat signoff/pending; \
	echo "== verdicts"; cat build/verdicts.txt; \
	exit $$status

# Run the shortest benches at every corner crossing
CROSSINGS_CORNERS ?= ss_cold_cap_bcs,ff_hot_cap_wcs,ff_hot_low_supply,ss_cold_high_supply,tt_cap_wcs,tt_cap_bcs,ss_cold_cap_typ,ff_hot_cap_typ,ff_hot_low_supply_cap_wcs
crossings: tank layout
	@mkdir -p build/crossings
	@failed=""; \
	for bench in $(or $(CROSSINGS_BENCHES),tuning startup buffer headroom); do \
	  echo "== $$bench at $(CROSSINGS_CORNERS)"; \
	  signoff sim records/crossings.toml $$bench --corner $(CROSSINGS_CORNERS) --samples 0 -j 4 \
	    --out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi; \
	echo "== every crossing ran"

# Run start-up at 85 C and 1.08 V, with mismatch samples at the slowest two corners
hot-start: tank layout
	@mkdir -p build
	@signoff sim records/hot_start.toml startup --samples 30 -j 8 --out build/hot-start 2>&1 \
	  | tee build/hot-start.log; exit $${PIPESTATUS[0]}

# Compare start-up from a 10 mV seed with the 1 mV seed at typical
seed10: tank layout
	signoff sim records/seed10.toml startup10 --corner typical --samples 0
	signoff sim signoff/hutloc.toml startup --corner typical --samples 0

# Record every code's tuning curve at the three sign-off corners
curves: tank layout
	@mkdir -p build
	@signoff sim records/curves.toml curve0 curve1 curve2 curve3 curve4 curve5 curve6 curve7 \
	  --corner typical,slow_cold,fast_hot --samples 0 -j 4 --out build/curves 2>&1 \
	  | tee build/curves.log; \
	status=$${PIPESTATUS[0]}; \
	$(PYTHON) records/curves.py collect build/curves doc/records/tuning_curves.csv || status=1; \
	exit $$status

# Record the varactor's window: its C-V minimum and the gate swing at both bounds of vref
varactor-window: tank layout
	@mkdir -p build
	@signoff sim records/varactor.toml window --corner typical,fast_hot,ss_cold_high_supply --samples 0 -j 3 \
	  --out build/varactor-window 2>&1 | tee build/varactor-window.log; exit $${PIPESTATUS[0]}

# Solve the model over every tune voltage at each corner, with its phase noise from 10 kHz to 10 MHz
model-records: tank layout
	signoff sim records/model.toml model_full --samples 0
	$(PYTHON) records/model_records.py

# Record start-up and buffer waveforms at typical
waveforms: tank layout
	signoff sim signoff/hutloc.toml osc --corner typical
	signoff sim signoff/hutloc.toml buffer --corner typical
	$(PYTHON) records/waveforms.py

# Plot the datasheet's curves from their records
datasheet-plots:
	$(PYTHON) records/plots.py $(if $(PLOTS),--only $(PLOTS))

test: pytest signoff

clean:
	rm -rf build
