PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: setup decks test signoff pending plots

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

decks: setup
	$(PYTHON) benches/make_decks.py

# tests: unit tests, then the whole sign-off of every configuration, then the open items
test: decks
	$(PYTHON) -m pytest -q
	@echo "signoff/pending:"
	@cat signoff/pending
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

# main job: the whole sign-off
signoff: decks
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

# held value against duty at tt, both ranges (writes doc/held_vs_duty.csv and .png)
plots: setup
	$(PYTHON) benches/held_sweep.py
