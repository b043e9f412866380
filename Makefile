# Hutloc build and test

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tank sim test pytest signoff clean

all: tank

# Generate the tank half from the inductor model
tank: build/tank/hutloc_tank_half.spice

build/tank/hutloc_tank_half.spice: hutloc/inductor.py hutloc/tank.py
	mkdir -p build/tank
	$(PYTHON) -m hutloc.tank --out $@

# Regenerate the committed tank netlist
cells/hutloc_tank_half.spice: build/tank/hutloc_tank_half.spice
	cp $< $@

# Run osc at the typical corner
sim: tank
	signoff sim signoff/hutloc.toml osc --corner typical

pytest: tank
	$(PYTHON) -m pytest -v tests

# Run every configuration and end with each verdict
signoff: tank
	@mkdir -p build
	@status=0; rm -f build/verdicts.txt; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-run.log; \
	  code=$${PIPESTATUS[0]}; \
	  echo "$$config: $$(tail -n 1 build/signoff-run.log)" >> build/verdicts.txt; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== pending"; cat signoff/pending; \
	echo "== verdicts"; cat build/verdicts.txt; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
