# SCANNER FLOW
FLOW_GDS := build/flow/results/sky130hd/scanner/base/6_final.gds
FLOW_SOURCES := rtl/scanner.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.py)

.PHONY: flow

flow:
	flow/run.sh build/flow

$(FLOW_GDS): $(FLOW_SOURCES)
	flow/run.sh build/flow

doc/scanner_layout.png: $(FLOW_GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ 600
