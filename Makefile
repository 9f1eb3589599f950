# gigainject
PYTHON ?= python3
CONFIG := signoff/gigainject.toml
CORNER ?= tt

.PHONY: all deps osc pump pfd lockdet loop loop-behavioural plots tables test pytest signoff pending clean

all: deps osc loop-behavioural plots

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

osc pump pfd lockdet:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The transistor loop takes over an hour at tt on this machine, so it is run
# outside signoff at tt until its two-run form exists.
loop:
	$(PYTHON) benches/loop.py --cells

loop-behavioural:
	$(PYTHON) benches/loop.py --behavioural

plots:
	$(PYTHON) benches/plots.py --out doc

tables:
	$(PYTHON) benches/tables.py --out doc/tables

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
