# Build, test and sign-off of the photocurrent front end.
#   make            build everything from source (the search logic for ngspice's d_cosim) and the Python
#                   environment of the measurement code (build/venv, from requirements.txt)
#   make test       tests of the measurement code, the model and the rule script
#   make signoff    build, then the whole sign-off on every configuration in signoff/, then the pending list
#   make sim BENCH=dc CORNER=tt_1p20V_27C   one bench at one corner, while designing
#   make ppg        long PPG-like records on the model, with each corner's parameters from its model bench
#   make flow       the search logic through the stock OpenROAD flow, in build/flow
#   make figures    the datasheet's curves from the run folders of a whole sign-off (RUN=...)
#   make crossings  every bench at the ends of the specification's ranges, nominal, in build/crossings
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCH ?= dc
CORNER ?= tt_1p20V_27C
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test signoff sim clean gds rules layout-png figures flow ppg crossings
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
# Every drawn block (layout/tr_*.py) is built from its klayout.db script and checked by the project's own rule
# script. Each KLayout run gets a temporary folder of its own: the kit's PCell library writes its preprocessed
# modules to fixed names there, and runs that start together (fault builds, sign-off) race on them.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
CELLS_DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/tr_*.py))
LAYOUTS := $(foreach c,$(CELLS_DRAWN),build/gds/$(c).gds)
private_tmp = (tmp=$$(mktemp -d) && { TMPDIR=$$tmp $(1); rc=$$?; rm -rf $$tmp; exit $$rc; })

gds: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/sg13.py
	@$(call private_tmp,KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<)

rules: $(LAYOUTS)
	@$(call private_tmp,$(PYTHON_EXE) layout/rules.py $(LAYOUTS))

layout-png: $(LAYOUTS)
	@for c in $(CELLS_DRAWN); do \
	  $(call private_tmp,$(PYTHON_EXE) layout/png.py build/gds/$$c.gds doc/$${c}_layout.png) || exit 1; done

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

# CROSSINGS
# Every bench that has corners runs nominal (--samples 0, which leaves out the rows that take samples) at each
# corner of bench/crossings.toml but the typical one, every block extracted, into build/crossings (its
# spec/table.md and spec/values.csv). --corner replaces each row's own corners, so a row held at one end by its
# corners and `at` (temp = 85 on ss_1p08V_0C) would repeat at every crossing. Such rows read benches named *_end,
# which are left out here because the crossings run those ends as corners of their own.
# Its cost (CPU seconds, wall time on -j 3) is in doc/notes/crossings.md.
CROSS_JOBS ?= 3
cross_list = $(shell $(PYTHON) -c 'import sys, tomllib; \
  read = lambda p: (lambda c: (read(c["include"]) if "include" in c else []) + [c])(tomllib.load(open(p, "rb"))); \
  items = [x for c in read("bench/crossings.toml") for x in c.get(sys.argv[1], [])]; \
  names = [x["name"] for x in items if "no_corners" not in x and not x["name"].endswith("_end")]; \
  print((" " if sys.argv[1] == "bench" else ",").join(n for n in names if n != "tt_1p20V_27C"))' $(1))

crossings: build
	signoff sim bench/crossings.toml $(call cross_list,bench) --corner $(call cross_list,corner) \
	  --samples 0 -j $(CROSS_JOBS) --out build/crossings
