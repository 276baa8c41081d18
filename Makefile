# pondwake: make link (the main job), make test (what CI runs), make help
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PY ?= python3

.PHONY: help link layout test pytest signoff pending clean crossings stall trim
help:
	@echo "make link     the link bench at tt: the bits sent and decoded (schematic)"
	@echo "make test     unit tests, then signoff run on each configuration in signoff/"
	@echo "make layout   draw the core cells (layout/core.py) into build/layout/"
	@echo "make pending  print signoff/pending"
	@echo "make crossings  each block's shortest bench at the four crossed corners (outside CI), into runs/crossings.md"
	@echo "make stall    the solver-stall repro: the trigger tripped ~70 times at ff_hot, six patterns (outside CI), into runs/stall.md"
	@echo "make trim     the trim procedure on transistors over the 30 mismatch samples (outside CI), into runs/trim.md"
	@echo "make ber      BER against input level from the model, with the model and noise benches at each corner (outside CI), into runs/ber.md and doc/ber.png"
	@echo "make noise-spectrum  the noise bench at tt reduced to each block's density (outside CI), into runs/noise_tt.csv"
	@echo "make plots    doc/*.png from the extracts under runs/ (doc/plots.py)"

link:
	signoff sim signoff/pondwake.toml link --corner tt --at rf_mv=10
	@grep -h -E '^(sent|decoded|stray)' build/signoff/pondwake.sim.link/spec/link/*/run.log

pytest:
	$(PY) -m pytest -q tests

# IHP's PCell library writes its preprocessed modules into the temp folder
# under fixed names: each run gets its own, so parallel builds do not race.
# LVS compares the drawn bias with its netlist less the estimated wire loads
# (ideal capacitors for the benches, which simulate the bias's schematic):
# build/lvs/bias.spice.
layout:
	@t=$$(mktemp -d) && TMPDIR=$$t KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py; rc=$$?; rm -rf $$t; exit $$rc
	@mkdir -p build/lvs && grep -v '^CW_' cells/bias.spice > build/lvs/bias.spice

signoff: layout
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

test: pytest signoff

pending:
	@cat signoff/pending

# The crossings (outside CI: runs/crossings/crossings.toml is not in signoff/):
# each block's shortest bench at four corners where process, supply,
# temperature and passives cross, two ngspice runs at a time, the longest
# (dip, idle) first; runs/crossings/report.py writes runs/crossings.md from
# the run folders, failures included.
CROSS_CORNERS := ss_cold_typ ff_hot_lowv ss_cold_pbcs ff_hot_pwcs
CROSS_BENCHES := dip idle noise loop startup bias_idet ladder_vh
CROSS_OUT := build/crossings
crossings:
	@mkdir -p $(CROSS_OUT)
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo "$$b $$c $(CROSS_OUT)"; done; done | xargs -P 2 -L 1 sh runs/crossings/sim.sh
	$(PY) runs/crossings/report.py $(CROSS_OUT) runs/crossings.md

# The solver-stall repro (outside CI: runs/stall/stall.toml is not in signoff/):
# runs/stall/sim.sh prints one line a pattern; runs/stall.md keeps them.
stall:
	@mkdir -p build/stall
	@{ echo '# Solver-stall repro (make stall): runs/stall/trip_stress.sp at ff_hot, schematic trig'; echo; echo 'Written by make stall (runs/stall/sim.sh); one line a pattern:'; echo; sh runs/stall/sim.sh build/stall | sort | sed 's/^/- /'; } > runs/stall.md
	@cat runs/stall.md

# The trim procedure on transistors (outside CI: runs/trim/trim.toml is not in
# signoff/): pondwake/trim.py with ngspice as the tester, one test-mode deck
# per code pair it visits (runs/trim/probe.py), over the lock's 30 mismatch
# seeds at tt, three samples (ngspice runs) at a time; runs/trim/report.py
# writes runs/trim.md from the run folders, failures included, and fails the
# target when a sample failed or did not land within 17-23 mV.
TRIM_OUT := build/trim
trim: layout
	@rc=0; signoff sim runs/trim/trim.toml trim_procedure --corner tt --samples 30 -j 3 --out $(TRIM_OUT) > build/trim.log 2>&1 || rc=1; \
	$(PY) runs/trim/report.py $(TRIM_OUT) runs/trim.md || rc=1; cat runs/trim.md; exit $$rc

clean:
	rm -rf build

# The noise spectrum at TRIG for the datasheet (outside CI): the noise bench
# at tt (70 C, as its row asks), reduced to each block's density in the
# committed extract runs/noise_tt.csv; doc/plots.py draws doc/*.png from
# runs/ alone (matplotlib: PY=/path/to/venv/python where python3 lacks it).
NOISE_OUT := build/noise_tt
.PHONY: noise-spectrum plots
noise-spectrum: layout
	@rm -rf $(NOISE_OUT)
	signoff sim signoff/pondwake.toml noise --corner tt --out $(NOISE_OUT)
	$(PY) runs/noise/extract.py $(NOISE_OUT) runs/noise_tt.csv

plots:
	$(PY) doc/plots.py

# make ber (outside CI; python3 with numpy, scipy and matplotlib on PATH, as
# .ci/run sets up): the model bench and the noise bench at each corner, two
# ngspice runs at a time (runs/ber/sim.sh), their figures recorded in
# runs/model_params.json (runs/ber/collect.py), then BER against input level
# from the model into runs/ber.md and doc/ber.png (runs/ber/report.py).
BER_CORNERS := tt ss_cold ff_hot
BER_OUT := build/ber
.PHONY: ber
ber: layout
	@rm -rf $(BER_OUT) && mkdir -p $(BER_OUT) && git describe --always --dirty > $(BER_OUT)/commit
	@for c in $(BER_CORNERS); do echo "model $$c $(BER_OUT)"; echo "noise $$c $(BER_OUT)"; done | xargs -P 2 -L 1 sh runs/ber/sim.sh
	$(PY) runs/ber/collect.py $(BER_OUT) runs/model_params.json $(BER_CORNERS)
	$(PY) runs/ber/report.py runs/model_params.json runs/trim_mismatch.md runs/ber.md doc/ber.png
