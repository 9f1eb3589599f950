# gigainject
PYTHON ?= python3
CONFIG := signoff/gigainject.toml
CORNER ?= tt

.PHONY: all deps model osc pump pfd lockdet loop logic rtl loop-cells injection-off-step band-drift logic-outside plots tables test pytest signoff pending clean

all: deps model osc loop plots

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Verilog-A blocks of the loop model
model:
	$(PYTHON) -c "import sys; sys.path.insert(0, 'model'); import loop_model; loop_model.build_osdi()"

osc pump pfd lockdet loop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the controller's Icarus benches have no corners; the closed-loop cases fit the model at tt
logic:
	signoff sim $(CONFIG) logic --corner tt

# lint and elaborate the controller
rtl:
	verilator --lint-only -Wall --top-module gigainject_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; hierarchy -top gigainject_ctrl; proc; check -assert"

# the loop bench at tt outside signoff, on the cells as they are in cells/
loop-cells: model
	$(PYTHON) benches/loop.py --cells --corner $(CORNER)

# the tracking loop's phase step with injection off, on transistors (36 minutes at tt)
injection-off-step: model
	$(PYTHON) benches/loop.py --cells --corner $(CORNER) --injection-off-step doc/injection_off_step_$(CORNER).csv

# each band's drift from -40 to 125 C against its tuning reach (about 4 minutes)
band-drift:
	$(PYTHON) benches/band_drift.py --corner $(CORNER) --out doc/band_drift_$(CORNER).csv

# closed-loop controller cases kept out of CI, on the model fitted at tt
logic-outside:
	$(PYTHON) benches/logic_outside.py --out doc/logic_outside_tt.txt

plots:
	$(PYTHON) benches/plots.py --out doc

tables:
	$(PYTHON) benches/tables.py --out doc/tables

test: deps model pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
