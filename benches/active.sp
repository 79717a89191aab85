* supply current while scanning at 10 kHz, uniform 20 nA
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* SOLVER
* KLU halves the run of the clocked decks, whose every clock edge forces short steps on a large matrix.
.options klu

* STIMULUS
VLVL lvl 0 20

* DIGITAL INPUTS
VPD pds 0 0
RPD pds pd 50
VRST rsts 0 PWL(0 0 5u 0 5.005u {vdd})
RRST rsts rst_n 50
* clock with a corner every 0.1 ns through its 5 ns edges
.include ../build/stimulus/clock_active.spice
RCLK clks clk 50

* MEASUREMENT
.control
set num_threads=1
tran 1u 3.4m
meas tran isupply avg i(vsup) from=1.7m to=3.3m
let current_ua = -isupply*1e6
echo "current_ua = $&current_ua"
.endc
.end
