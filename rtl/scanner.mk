# SCANNER
SCANNER_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: scanner scanner-test logic

scanner: build/scanner.spice

# ABC has been seen to hang under another TMPDIR, so yosys runs with /tmp.
build/scanner.spice build/scanner_syn.v &: rtl/scanner.sv rtl/synth.ys tools/spice_ports.py
	mkdir -p build/scanner
	ln -sfn $(SCANNER_CELLS) build/scanner/sc_hd
	TMPDIR=/tmp yosys -q -l build/scanner/synth.log -s rtl/synth.ys
	$(PYTHON) tools/spice_ports.py build/scanner/scanner_yosys.spice build/scanner_syn.v \
		build/scanner/sc_hd/verilog/sky130_fd_sc_hd__blackbox_pp.v \
		build/scanner/sc_hd/spice/sky130_fd_sc_hd.spice build/scanner.spice

# The RTL alone, for the unit tests. The logic bench adds the gate netlist.
scanner-test: rtl/scanner.sv tb/scanner_tb.sv tb/scanner_reset_tb.sv tb/unknown_bits.svh
	mkdir -p build/scanner
	iverilog -g2012 -Wall -Wno-timescale -Itb -o build/scanner/scanner_tb.vvp rtl/scanner.sv tb/scanner_tb.sv
	vvp -n build/scanner/scanner_tb.vvp
	iverilog -g2012 -Wall -Wno-timescale -Itb -o build/scanner/scanner_reset_tb.vvp rtl/scanner.sv tb/scanner_reset_tb.sv
	vvp -n build/scanner/scanner_reset_tb.vvp

# LOGIC BENCH
logic: build/scanner_syn.v
	$(PYTHON) tools/logic_bench.py build/logic
