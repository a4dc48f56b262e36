SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODES_LOG := build/signoff/forvref.sim.codes/spec/codes/tt/run.log
CROSSING_BENCHES := function wake first_wake short_pd wake_tc first_wake_tc short_pd_tc loop codes pd

.PHONY: all test pytest layout layout-plot signoff tables crossings tc-fine filter-tau waves trim-check cpu-minutes plots model-records noise-breakdown mismatch clean

# whole circuit at tt: a supply ramp, a power-down and wake per code, the trim table
all: layout
	signoff sim signoff/forvref.toml codes --corner tt --samples 0
	$(PYTHON) -m forvref.trim_table $(CODES_LOG)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn blocks; GDS and extractions stay under build/
# The core's R1 segments come out of Magic as one instance each, so every simulation
# takes the core from a copy in which each series string is one instance again.
layout:
	$(PYTHON) layout/forvref_ea.py
	$(PYTHON) layout/forvref_core.py
	signoff extract -D extracted= signoff/forvref_core.toml forvref_core --to build/magic
	$(PYTHON) scripts/join_resistors.py build/magic/forvref_core.spice build/joined/forvref_core.spice

layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/gds/forvref_ea.gds --out doc/ea_layout.png
	$(PYTHON) scripts/plot_layout.py build/gds/forvref_core.gds --out doc/core_layout.png

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

tables:
	$(PYTHON) scripts/gmid_tables.py --out tables

# outside CI; the results are kept in doc/
crossings: layout
	mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim extra/crossings.toml $$bench | tee build/crossings/$$bench.log || status=1; \
	done; exit $$status

tc-fine: layout
	mkdir -p build/tc_fine
	signoff sim extra/tc_fine.toml tc | tee build/tc_fine/tc.log

# the output filter's time constant at the three corners, without and with the poly body's TC
filter-tau:
	signoff sim extra/filter_tau.toml filter_tau

# both views: as ngspice runs the kit, and with every poly body's TC put back
WAVES_TC := build/signoff/waves.sim.waves_tc/spec/waves_tc
waves: layout
	signoff sim extra/waves.toml waves
	signoff sim extra/waves.toml waves_tc
	$(PYTHON) scripts/plot_waves.py --code 0 --out build/waves/code_000.png
	$(PYTHON) scripts/plot_waves.py --code 7 --out build/waves/code_111.png
	$(PYTHON) scripts/plot_waves.py $(WAVES_TC) --code 0 --out build/waves/code_000_tc.png
	$(PYTHON) scripts/plot_waves.py $(WAVES_TC) --code 7 --out build/waves/code_111_tc.png

# the trim bench's operating-point readings against every code read after its own wake,
# on CI's dies at tt and ss_cold
trim-check: layout
	signoff sim extra/trim_check.toml trim | tee build/trim_check_operating.log
	signoff sim extra/trim_check.toml trim_woken | tee build/trim_check_woken.log
	$(PYTHON) scripts/trim_check.py build/signoff/trim_check.sim.trim/spec/trim \
		build/signoff/trim_check.sim.trim_woken/spec/trim_woken

# datasheet plots in doc/, outside CI; the wake and loop scripts rerun copies of their decks
PLOT_CORNERS := tt,ss_cold,ff_hot
plots: layout
	signoff sim signoff/forvref.toml tc --corner $(PLOT_CORNERS)
	signoff sim signoff/forvref.toml wake --corner $(PLOT_CORNERS)
	signoff sim signoff/forvref.toml loop --corner $(PLOT_CORNERS)
	$(PYTHON) scripts/plot_tc.py build/signoff/forvref.sim.tc/spec/tc --out doc/vref_temperature.png
	$(PYTHON) scripts/plot_wake.py build/signoff/forvref.sim.wake/spec/wake --out doc/wake.png
	$(PYTHON) scripts/plot_loop.py build/signoff/forvref.sim.loop/spec/loop --code 4 --out doc/loop.png
	signoff sim signoff/forvref.toml model --corner tt
	signoff sim signoff/forvref.toml trim --corner tt
	$(PYTHON) scripts/plot_distributions.py $(MODEL_FIT) build/signoff/forvref.sim.trim/spec/trim \
		--out doc/distributions.png

# the model's trim-code histogram and yield against the step, from the last model run at tt
MODEL_FIT := build/signoff/forvref.sim.model/spec/model/tt/model_fit.json
model-records:
	$(PYTHON) -m forvref.model $(MODEL_FIT) --records

# the output noise by block and device group, from the last `make signoff`'s noise and model runs
noise-breakdown:
	$(PYTHON) scripts/noise_breakdown.py build/signoff/forvref/spec --corners tt,ss_cold,ff_hot

# CPU-minutes of each bench of the sign-off configuration, one bench at a time
cpu-minutes: layout
	$(PYTHON) scripts/cpu_minutes.py signoff/forvref.toml | tee build/cpu_minutes.md

SAMPLES ?= 40
mismatch:
	PYTHONPATH=. $(PYTHON) scripts/mismatch_terms.py --samples $(SAMPLES) --out build/mismatch

clean:
	rm -rf build
