# Newlume: build the scanner netlist, run the unit tests and sign off every configuration.

# One interpreter for every target; the benches' scripts in signoff/*.toml call python3 as well.
PYTHON := python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build setup tools test unit signoff pending clean

all: build signoff

build: setup tools scanner stimulus layout macro

# PYTHON PACKAGES
# The packages that the project imports, at the pinned versions of requirements.txt.
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

# TOOLS
TOOLS := ngspice yosys openroad iverilog vvp magic netgen klayout signoff
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow

tools:
	@for tool in $(TOOLS); do \
		command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/sky130A || { echo "make: no sky130A kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@test -f $(FLOW_HOME)/Makefile || { echo "make: no OpenROAD-flow-scripts under FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }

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

# ARRAY, BIAS AND READOUT LAYOUT
.PHONY: layout
layout: build/gds/newlume_array.gds build/gds/bias.gds build/gds/readout.gds build/gds/newlume_hex.gds

build/gds/newlume_array.gds: layout/newlume_array.py layout/kit.py | setup
	$(PYTHON) layout/newlume_array.py $@

build/gds/bias.gds: layout/bias.py layout/kit.py | setup
	$(PYTHON) layout/bias.py $@

build/gds/readout.gds: layout/readout.py layout/newlume_array.py layout/kit.py | setup
	$(PYTHON) layout/readout.py $@

build/gds/newlume_hex.gds: layout/newlume_hex.py layout/kit.py layout/newlume_array.py layout/newlume.py tools/hex_lattice.py | setup
	$(PYTHON) layout/newlume_hex.py $@

doc/array_layout.png: build/gds/newlume_array.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ 1200

doc/bias_layout.png: build/gds/bias.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ 800

doc/readout_layout.png: build/gds/readout.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ 1200

doc/hex_layout.png: build/gds/newlume_hex.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ 1200

# MACRO
# The whole macro from the drawn blocks and the routed scanner, its LEF abstract, and the reference for its LVS.
.PHONY: macro
macro: build/gds/newlume.gds build/lef/newlume.lef build/lvs/newlume.spice

build/gds/newlume.gds: layout/newlume.py layout/kit.py build/gds/newlume_array.gds build/gds/bias.gds build/gds/readout.gds $(FLOW_GDS) | setup
	$(PYTHON) layout/newlume.py $@

build/lef/newlume.lef: build/gds/newlume.gds layout/newlume_lef.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/newlume_lef.tcl > build/lef.log 2>&1 \
		|| { tail -n 20 build/lef.log >&2; exit 1; }
	@test -s $@ || { echo "make: Magic wrote no $@, see build/lef.log" >&2; exit 1; }

build/scanner_routed.spice: $(FLOW_GDS) flow/routed_netlist.ys tools/spice_ports.py build/scanner.spice
	TMPDIR=/tmp yosys -q -s flow/routed_netlist.ys
	$(PYTHON) tools/spice_ports.py build/scanner/scanner_routed_yosys.spice build/scanner_syn.v \
		build/scanner/sc_hd/verilog/sky130_fd_sc_hd__blackbox_pp.v \
		build/scanner/sc_hd/spice/sky130_fd_sc_hd.spice $@

build/lvs/newlume.spice: cells/newlume.spice build/scanner_routed.spice tools/lvs_reference.py
	$(PYTHON) tools/lvs_reference.py cells/newlume.spice build/scanner_routed.spice $@

doc/newlume_layout.png: build/gds/newlume.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ 900

# The Verilog view's tests read the LEF abstract and the LVS reference, so the macro is built first.
unit: setup build/scanner.spice scanner-test build/lef/newlume.lef build/lvs/newlume.spice
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, each into its own log, which is printed once all have ended. All but the
# hexagonal tile run side by side. Each of the tile's ngspice runs holds 2.3 GB, and eight of them beside the
# other configurations' runs took the machine past its memory, so the tile runs alone once the others have ended.
# A SIGNOFF FAIL of any of them fails the target.
ALONE := signoff/newlume_hex.toml

signoff: build
	@mkdir -p build/logs
	@for config in $(filter-out $(ALONE),$(CONFIGS)); do \
		( signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1; \
		  echo $$? > build/logs/$$(basename $$config .toml).status ) & \
	done; wait
	@for config in $(filter $(ALONE),$(CONFIGS)); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1; \
		echo $$? > build/logs/$$(basename $$config .toml).status; \
	done
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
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
MODEL_RECORDS = $(wildcard $(SIGNOFF_RUN)/spec/model/*/model.json)
# The hexagonal array's spot plot is drawn from the run of signoff/newlume_hex.toml beside SIGNOFF_RUN when that
# run holds the hex model bench's record. Naming HEX_RUN asks for the plot, which then fails without the record.
HEX_RUN ?=

.PHONY: records plots datasheet run-folder
run-folder: setup
	@test -f $(SIGNOFF_RUN)/spec/values.csv || { echo "make: no signoff run in $(SIGNOFF_RUN) (no spec/values.csv); run make first, or name a run folder with SIGNOFF_RUN=" >&2; exit 1; }
	@test -n "$(MODEL_RECORDS)" || { echo "make: the run in $(SIGNOFF_RUN) has no model.json under spec/model/; its model bench did not run" >&2; exit 1; }

records: run-folder
	$(PYTHON) model/records.py $(MODEL_RECORDS) --out doc/records --run "$(RUN_NAME)"

plots: records
	$(PYTHON) tools/datasheet_plots.py $(SIGNOFF_RUN) doc/records doc $(if $(HEX_RUN),--hex-run $(HEX_RUN))

datasheet: plots
	$(PYTHON) tools/datasheet_tables.py $(SIGNOFF_RUN) doc/records doc/datasheet.rst --run-name "$(RUN_NAME)"

pending:
	@echo "== open items (signoff/pending)"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build
