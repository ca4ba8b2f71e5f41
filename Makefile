PYTHON ?= python3

.PHONY: setup test decks signoff pending

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

decks:
	$(PYTHON) benches/make_decks.py

test: decks
	signoff validate signoff/brodem.toml
	$(PYTHON) -m pytest -q
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: decks
	signoff run signoff/brodem.toml
