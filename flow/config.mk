export DESIGN_NAME = scanner
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/scanner.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# CORNERS
# The kit's fast Liberty stops at 1.95 V, 30 mV under the macro's highest supply.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# CELLS
# Magic's full rules find licon.8a errors inside the kit's clkdlybuf4s cells, which the macro's DRC would carry,
# so hold repair uses other buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
	sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 sky130_fd_sc_hd__clkdlybuf4s25_1 \
	sky130_fd_sc_hd__clkdlybuf4s25_2 sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

export IO_CONSTRAINTS = $(DESIGN_DIR)/io.tcl

# PORT BUFFERS
# buf_8 is the smallest cell whose input accepts the 3 ns edges at the pins, so it buffers the inputs and roots the clock tree.
export BUFFER_PORTS_ARGS = -outputs
export PRE_GLOBAL_PLACE_TCL = $(DESIGN_DIR)/input_buffers.tcl
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -root_buf sky130_fd_sc_hd__buf_8

# TIMING REPAIR
# The output budgets count from the built tree, so timing is repaired after the SDC has been read again there.
# The flow unsets SDC_FILE by then, and the hook finds the SDC under its own name.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SCANNER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
