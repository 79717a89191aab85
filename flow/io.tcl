# PIN PLACEMENT
# The select lines face the readout above the scanner, and the inputs and FRAME face the macro's bottom edge.
set_io_pin_constraint -group -order -pin_names {sel[0] sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] sel[8] sel[9] sel[10] sel[11] sel[12] sel[13] sel[14] sel[15]} -region top:*
set_io_pin_constraint -group -order -pin_names {clk rst_n pd frame} -region bottom:*
