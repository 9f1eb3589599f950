# gigainject
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/gigainject.toml
CORNER ?= tt

.PHONY: all deps model osc pump pfd lockdet loop logic window rtl loop-cells injection-off-step band-drift logic-outside crossings loop-crossings wires porting margins noise-plot plots flow layout-plot tables test pytest signoff pending clean

all: deps model osc loop noise-plot plots flow layout-plot

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Verilog-A blocks of the loop model
model:
	$(PYTHON) -c "import sys; sys.path.insert(0, 'model'); import loop_model; loop_model.build_osdi()"

osc pump pfd lockdet loop pump_mc phases pfd_mc noise window:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the controller's Icarus benches have no corners; the closed-loop cases fit the model at tt
logic:
	signoff sim $(CONFIG) logic --corner tt

# the controller through the stock OpenROAD flow, four threads, in build/flow
flow:
	$(PYTHON) benches/flow.py --work build/flow

# picture of the routed controller from the flow's GDS, titled with the run
FLOW_GDS := build/flow/results/asap7/gigainject_ctrl/base/6_final.gds
layout-plot:
	$(PYTHON_EXE) benches/layout_plot.py --gds $(FLOW_GDS) --out build/controller_layout.png
	$(PYTHON) benches/plots.py --layout build/controller_layout.png $(FLOW_GDS)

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

# each band's drift over -40 to 125 C and 0.665 to 0.735 V against its reach inside vmon's
# window, one plain sweep deck a point (about 10 minutes a corner with one job)
BAND_DRIFT_JOBS ?= 1
band-drift:
	$(PYTHON) benches/band_drift.py --corner $(CORNER) --jobs $(BAND_DRIFT_JOBS) --out doc/band_drift_$(CORNER).csv

# closed-loop controller cases kept out of CI, on the model fitted at tt and at ss (about 45 minutes);
# both corners run even when the first fails, and the target fails if either did
logic-outside: model
	status=0; \
	for corner in tt ss; do \
	  $(PYTHON) benches/logic_outside.py --corner $$corner --out doc/logic_outside_$$corner.txt || status=1; \
	done; exit $$status

# each block's shortest bench outside the CI corners: ss cold, ff hot at the low supply,
# and the passives against the transistors; signoff's whole output is kept, failures too.
# Each crossing is a target of its own, so make -j4 crossings runs them side by side.
CROSS_BENCHES := osc pump pfd lockdet
CROSS_JOBS ?= 2
CROSS_ss_cold := --corner ss --at temp=-40
CROSS_ff_hot := --corner ff --at temp=125 --at vdd=0.665
CROSS_ss_passives := --corner ss --at rfac=0.8 --at cfac=0.8
CROSS_ff_passives := --corner ff --at rfac=1.2 --at cfac=1.2
CROSSINGS := ss_cold ff_hot ss_passives ff_passives
.PHONY: $(addprefix crossing-,$(CROSSINGS))
crossings: $(addprefix crossing-,$(CROSSINGS))
$(addprefix crossing-,$(CROSSINGS)): crossing-%:
	mkdir -p doc/crossings
	echo "* make crossings: signoff sim $(CROSS_BENCHES) $(CROSS_$*), $$(date -u +%F)" > doc/crossings/$*.txt
	signoff sim $(CONFIG) $(CROSS_BENCHES) $(CROSS_$*) -j $(CROSS_JOBS) --out build/signoff/cross_$* \
	  >> doc/crossings/$*.txt 2>&1 || echo "signoff sim exited with $$?" >> doc/crossings/$*.txt

# the loop bench at the two crossings of temperature and supply, each a target of its own
LOOP_CROSS_ss_cold := --corner ss --at temp=-40 --at vdd=0.735
LOOP_CROSS_ff_hot := --corner ff --at temp=125 --at vdd=0.665
LOOP_CROSSINGS := ss_cold ff_hot
.PHONY: loop-crossings $(addprefix loop-crossing-,$(LOOP_CROSSINGS))
loop-crossings: $(addprefix loop-crossing-,$(LOOP_CROSSINGS))
$(addprefix loop-crossing-,$(LOOP_CROSSINGS)): loop-crossing-%: model
	mkdir -p doc/crossings
	echo "* make loop-crossings: signoff sim loop $(LOOP_CROSS_$*), $$(date -u +%F), commit $$(git rev-parse --short HEAD)" \
	  > doc/crossings/loop_$*.txt
	signoff sim $(CONFIG) loop $(LOOP_CROSS_$*) --out build/signoff/loop_cross_$* \
	  >> doc/crossings/loop_$*.txt 2>&1 || echo "signoff sim exited with $$?" >> doc/crossings/loop_$*.txt

# the loop and model benches at both ends of the reference range at every corner, each run
# a target of its own, so make -j4 loop-ends runs them side by side (a loop run takes
# about 30 minutes); the generator collects every output, failures too
ENDS_MHZ := 200 300
ENDS_CORNERS := tt ss ff
ENDS_RUNS := $(foreach bench,loop model,$(foreach mhz,$(ENDS_MHZ),$(foreach corner,$(ENDS_CORNERS),ends-$(bench)_$(mhz)_$(corner))))
.PHONY: loop-ends $(ENDS_RUNS)
loop-ends: $(ENDS_RUNS)
	$(PYTHON) benches/loop_ends.py --runs build/loop_ends --signoff build/signoff --out doc/loop_ends.txt
$(ENDS_RUNS): ends-%: model
	mkdir -p build/loop_ends
	GIGAINJECT_REF_MHZ=$(word 2,$(subst _, ,$*)) signoff sim $(CONFIG) $(word 1,$(subst _, ,$*)) \
	  --corner $(word 3,$(subst _, ,$*)) --out build/signoff/$(word 1,$(subst _, ,$*))_ends_$(word 2,$(subst _, ,$*))_$(word 3,$(subst _, ,$*)) \
	  > build/loop_ends/$*.txt 2>&1 || echo "signoff sim exited with $$?" >> build/loop_ends/$*.txt

# the layout stand-in: every bench again with each local net at 0.30 fF; the whole output is kept
BENCHES := osc pump pump_mc pfd lockdet phases pfd_mc noise window loop model logic
wires:
	echo "* make wires: signoff sim $(BENCHES) -D wire_ff=0.30, $$(date -u +%F)" > doc/wires_run.txt
	signoff sim $(CONFIG) $(BENCHES) -D wire_ff=0.30 --out build/signoff/wires >> doc/wires_run.txt 2>&1 \
	  || echo "signoff sim exited with $$?" >> doc/wires_run.txt

# the pump bench on each earlier form of the pump in doc/porting/ and on the present cells,
# each in its own copy under build/porting; the whole output is kept, failures too
PORTING_FORMS := present sources matching inputs amp_load switches smoothing no_smoothing carried
PORTING_CORNERS := tt ss ff
porting:
	echo "* make porting: signoff sim pump on each form, commit $$(git describe --always --dirty), $$(date -u +%F)" > doc/porting_run.txt
	@for form in $(PORTING_FORMS); do \
	  copy=build/porting/$$form; rm -rf $$copy; mkdir -p $$copy; \
	  git ls-files -z cells benches signoff | xargs -0 cp --parents -t $$copy; \
	  if [ $$form != present ] && ! patch -d $$copy -p1 --batch --quiet --no-backup-if-mismatch < doc/porting/$$form.patch >> doc/porting_run.txt 2>&1; then \
	    echo "* form $$form: doc/porting/$$form.patch does not apply" >> doc/porting_run.txt; continue; \
	  fi; \
	  for corner in $(PORTING_CORNERS); do \
	    echo "* form $$form, corner $$corner: signoff sim signoff/gigainject.toml pump --corner $$corner --out build/signoff/porting_$${form}_$$corner" >> doc/porting_run.txt; \
	    (cd $$copy && signoff sim signoff/gigainject.toml pump --corner $$corner --out $(CURDIR)/build/signoff/porting_$${form}_$$corner) \
	      >> doc/porting_run.txt 2>&1 || echo "signoff sim exited with $$?" >> doc/porting_run.txt; \
	  done; \
	done
	$(PYTHON) benches/porting.py doc/porting_run.txt --out doc/porting_table.rst

# margins of every row at both wire loads, from make test's run and make wires, into
# doc/margins.rst, the datasheet and the README with its bench times; a bench run again
# at 0.30 fF after make wires goes to build/signoff/wires_NAME and comes first
WIRES_RERUNS = $(wildcard build/signoff/wires_*/spec/values.csv)
margins:
	$(PYTHON) benches/margins.py --base build/signoff/gigainject/spec/values.csv \
	  --doubled $(WIRES_RERUNS) $(wildcard build/signoff/wires/spec/values.csv) --doubled-log doc/wires_run.txt \
	  --out doc/margins.rst --datasheet doc/datasheet.rst --readme README.md --times build/signoff/gigainject/spec

# phase noise by source at tt, from the noise bench's own spectra
noise-plot:
	signoff sim $(CONFIG) noise --corner tt --out build/signoff/noise_tt
	$(PYTHON) benches/plots.py --noise build/signoff/noise_tt/spec/noise/tt/phase_noise.csv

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
