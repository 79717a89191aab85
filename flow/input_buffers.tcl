# The buffers are kept from resizing, because every smaller buffer's input is limited to 1.5 ns edges.
buffer_ports -inputs -buffer_cell sky130_fd_sc_hd__buf_8
foreach port {rst_n pd} {
    foreach pin [get_pins -of_objects [get_nets $port]] {
        set_dont_touch [get_cells -of_objects $pin]
    }
}
