PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: setup decks layout layout-plot test signoff pending plots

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
