# Newlume: build the scanner netlist, run the unit tests and sign off every configuration.

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test unit signoff pending clean

all: build signoff

build: scanner stimulus layout

# BENCH CLOCKS
STIMULUS := build/stimulus/clock_scan.spice build/stimulus/clock_active.spice

.PHONY: stimulus
stimulus: $(STIMULUS)

build/stimulus/clock_scan.spice: tools/clock_pwl.py
	$(PYTHON) tools/clock_pwl.py $@ --first 0.25e-3 --cycles 35

build/stimulus/clock_active.spice: tools/clock_pwl.py
	$(PYTHON) tools/clock_pwl.py $@ --first 50e-6 --cycles 34

include rtl/scanner.mk
include flow/flow.mk

# ARRAY LAYOUT
.PHONY: layout
layout: build/gds/newlume_array.gds

build/gds/newlume_array.gds: layout/newlume_array.py
	$(or $(PYTHON_EXE),python3) layout/newlume_array.py $@

doc/array_layout.png: build/gds/newlume_array.gds layout/plot_layout.py
	$(or $(PYTHON_EXE),python3) layout/plot_layout.py $< $@ 1200

unit: build/scanner.spice scanner-test
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the first SIGNOFF FAIL stops the target after all have run.
signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI. One bench runs its
# corners in turn, since a bench's corner folders share one run folder.
CROSSINGS := ss_1v62_0c_nominal_rc ff_1v62_70c tt_1v80_27c_high_rc tt_1v80_27c_low_rc ss_1v62_0c_low_rc ff_1v98_70c_high_rc
CROSSING_BENCHES := edge step codes startup readout sleep

.PHONY: crossings
crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		( for corner in $(CROSSINGS); do \
			signoff sim signoff/crossings/newlume_crossings.toml $$bench --corner $$corner; \
		done > build/crossings/$$bench.log 2>&1 ) & \
	done; wait
	@cat $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_BENCHES)))

# RECORDS AND DATASHEET
# The model draws the records that CI has no time for, from the parameters that the model bench of a signoff run
# wrote at each corner. The records, the datasheet's curves and its generated tables name that run.
SIGNOFF_RUN ?= build/signoff/newlume
RUN_NAME ?= signoff run signoff/newlume.toml at revision $(shell git describe --always --dirty)

.PHONY: records plots datasheet
records:
	$(PYTHON) model/records.py $(SIGNOFF_RUN)/spec/model/*/model.json --out doc/records --run "$(RUN_NAME)"

plots: records
	$(PYTHON) tools/datasheet_plots.py $(SIGNOFF_RUN) doc/records doc

datasheet: plots
	$(PYTHON) tools/datasheet_tables.py $(SIGNOFF_RUN) doc/records doc/datasheet.rst --run-name "$(RUN_NAME)"

pending:
	@echo "== open items (signoff/pending)"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build
