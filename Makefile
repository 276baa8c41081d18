# pondwake: make link (the main job), make test (what CI runs), make help
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PY ?= python3

.PHONY: help link layout test pytest signoff pending clean
help:
	@echo "make link     the link bench at tt: the bits sent and decoded (schematic)"
	@echo "make test     unit tests, then signoff run on each configuration in signoff/"
	@echo "make layout   draw the core cells (layout/core.py) into build/layout/"
	@echo "make pending  print signoff/pending"

link:
	signoff sim signoff/pondwake.toml link --corner tt --at rf_mv=10
	@grep -h -E '^(sent|decoded|stray)' build/signoff/pondwake.sim.link/spec/link/*/run.log

pytest:
	$(PY) -m pytest -q tests

# IHP's PCell library writes its preprocessed modules into the temp folder
# under fixed names: each run gets its own, so parallel builds do not race.
# LVS compares the drawn cells with their netlists less the estimated wire
# loads (ideal capacitors, for the schematic benches only): build/lvs/.
layout:
	@t=$$(mktemp -d) && TMPDIR=$$t KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py; rc=$$?; rm -rf $$t; exit $$rc
	@mkdir -p build/lvs && for c in bias ladder; do grep -v '^CW_' cells/$$c.spice > build/lvs/$$c.spice; done

signoff: layout
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

test: pytest signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
