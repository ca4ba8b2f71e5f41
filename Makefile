PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: setup decks layout layout-plot test signoff pending plots sweep trim-table

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

decks: setup
	$(PYTHON) benches/make_decks.py

# drawn core, written to build/gds for signoff
layout:
	$(PYTHON) layout/brodem_core.py

# doc/brodem_core_layout.png from the drawn core
layout-plot: layout
	$(PYTHON) layout/plot_core.py

# tests: unit tests, then the whole sign-off of every configuration, then the open items
test: decks layout
	$(PYTHON) -m pytest -q
	@echo "signoff/pending:"
	@cat signoff/pending
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

# main job: the whole sign-off
signoff: decks layout
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

# held value against duty at tt, both ranges (writes doc/held_vs_duty.csv and .png)
plots: setup
	$(PYTHON) benches/held_sweep.py

# threshold against trim code from the model at every corner and range, with transistor
# searches at codes 0, 8 and 15 (writes doc/threshold_sweep.csv, .md and two plots); with SAMPLES=8,
# code 8 on eight mismatch samples of every corner and range (writes doc/model_samples.csv and .md);
# CORNERS="tt ss_cold" limits it to those corners, and JOBS sets the cores of each corner (4)
sweep: decks layout
	$(PYTHON) benches/sweep.py $(if $(SAMPLES),--samples $(SAMPLES) --jobs $(or $(JOBS),4) --out build/sweep-samples) $(if $(CORNERS),--corners $(CORNERS))

# trim code, untrimmed and trimmed threshold of every corner, range and mismatch sample (writes
# doc/trim_table.csv, .md and .png); RUNS=build/signoff/brodem reads a finished signoff run
trim-table: decks layout
	$(PYTHON) benches/trim_table.py $(if $(RUNS),--runs $(RUNS) --source "the threshold runs under $(RUNS)")
