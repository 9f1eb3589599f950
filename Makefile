# gigainject
PYTHON ?= python3
CONFIG := signoff/gigainject.toml
CORNER ?= tt

.PHONY: all deps loop plots test pytest signoff pending clean

all: deps loop osc plots

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

osc:
	signoff sim $(CONFIG) osc --corner $(CORNER)

plots:
	$(PYTHON) benches/plots.py --out doc

test: deps pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
