# SCANNER
PDK_ROOT ?= /opt/pdk
SCANNER_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: scanner scanner-test

scanner: build/scanner.spice

# ABC has been seen to hang under another TMPDIR, so yosys runs with /tmp.
build/scanner.spice build/scanner_syn.v &: rtl/scanner.sv rtl/synth.ys tools/spice_ports.py
	mkdir -p build/scanner
	ln -sfn $(SCANNER_CELLS) build/scanner/sc_hd
	TMPDIR=/tmp yosys -q -l build/scanner/synth.log -s rtl/synth.ys
	python3 tools/spice_ports.py build/scanner/scanner_yosys.spice build/scanner_syn.v \
		build/scanner/sc_hd/verilog/sky130_fd_sc_hd__blackbox_pp.v \
		build/scanner/sc_hd/spice/sky130_fd_sc_hd.spice build/scanner.spice

scanner-test: rtl/scanner.sv tb/scanner_tb.sv
	mkdir -p build/scanner
	iverilog -g2012 -o build/scanner/scanner_tb.vvp rtl/scanner.sv tb/scanner_tb.sv
	vvp -n build/scanner/scanner_tb.vvp
