current_design scanner

# CLOCK
set period 100000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ENVIRONMENT
# The benches drive the pins with full-swing 5 ns ramps, which the Liberty's 20 to 80% thresholds measure as 3 ns.
set_input_transition 3.0 [all_inputs]
set_load 0.02 [get_ports {sel[*]}]  ;# select pair, inverter and wire in the readout
set_load 0.05 [get_ports frame]     ;# macro pin

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# OUTPUT BUDGETS
set output_max 20.0  ;# setup and wiring of the receiving side
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n and pd may change at any time, so they get a bound instead of an input delay. They get no hold check
# because only count[0] changes on the first edge after release, so a release at any edge stays in the sequence.
# OpenSTA subtracts the output delay from a max delay that ends at a port, so the bound to the outputs adds it back.
set async_bound 10.0
set_max_delay $async_bound -ignore_clock_latency -from [get_ports {rst_n pd}] -to [all_registers -async_pins]
set_max_delay [expr {$async_bound + $output_max}] -ignore_clock_latency -from [get_ports pd] -to [all_outputs]
set_false_path -hold -from [get_ports {rst_n pd}]
