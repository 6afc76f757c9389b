# Build, test and sign-off of the photocurrent front end.
#   make            build everything from source (the search logic for ngspice's d_cosim) and the Python
#                   environment of the measurement code (build/venv, from requirements.txt)
#   make test       tests of the measurement code, the model and the rule script
#   make signoff    build, then the whole sign-off on every configuration in signoff/, then the pending list
#   make sim BENCH=dc CORNER=tt_1p20V_27C   one bench at one corner, while designing
#   make ppg        long PPG-like records on the model, with each corner's parameters from its model bench
#   make flow       the search logic through the stock OpenROAD flow, in build/flow
#   make figures    the datasheet's curves from the run folders of a whole sign-off (RUN=...)
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCH ?= dc
CORNER ?= tt_1p20V_27C
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test signoff sim clean gds rules layout-png figures flow ppg
all: build

build: build/tr_cal.vvp $(VENV)/ok rules

$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

build/tr_cal.vvp: rtl/tr_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: $(VENV)/ok
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The configurations run side by side (each in its own build/signoff/NAME), then their outputs print in order.
signoff: build
	@mkdir -p build/signoff-logs; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  (signoff run $$c > build/signoff-logs/$$n.log 2>&1; echo $$? > build/signoff-logs/$$n.rc) & done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff-logs/$$n.log; \
	  [ "$$(cat build/signoff-logs/$$n.rc 2>/dev/null)" = 0 ] || rc=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

sim: build
	signoff sim signoff/transresistor.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# LAYOUT
# Every drawn block is built from its klayout.db script and checked by the project's own rule script.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
LAYOUTS := build/gds/tr_trimdac.gds build/gds/tr_core.gds

gds: $(LAYOUTS)

build/gds/tr_trimdac.gds: layout/tr_trimdac.py layout/sg13.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<

build/gds/tr_core.gds: layout/tr_core.py layout/sg13.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<

rules: $(LAYOUTS)
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)

layout-png: $(LAYOUTS)
	$(PYTHON_EXE) layout/png.py build/gds/tr_trimdac.gds doc/tr_trimdac_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/tr_core.gds doc/tr_core_layout.png

# DATASHEET CURVES
# Drawn from the run folders of a whole sign-off of transresistor (make signoff, or RUN=... of another clone).
RUN ?= build/signoff/transresistor
figures: $(VENV)/ok layout-png
	$(PYTHON) meas/figures.py --run $(RUN) --out doc

# SEARCH LOGIC FLOW
# The stock ORFS run of tr_cal in build/flow, with the same figures as the flow bench.
flow: $(VENV)/ok
	$(PYTHON) flow/run.py

# PPG RECORDS
# Long PPG-like records on the model, outside CI. Each corner's parameters come from its own model bench run,
# copied out because the next run empties the bench's folder.
PPG_CORNERS := tt_1p20V_27C ss_1p08V_0C ff_1p32V_85C
PPG_RUNS := build/signoff/transresistor.sim.model/spec/model

ppg: build
	@mkdir -p build/ppg
	@for c in $(PPG_CORNERS); do \
	  signoff sim signoff/transresistor.toml model --corner $$c || exit 1; \
	  cp $(PPG_RUNS)/$$c/params.json build/ppg/$$c.json || exit 1; done
	$(PYTHON) -m model.ppg $(foreach c,$(PPG_CORNERS),build/ppg/$(c).json)
