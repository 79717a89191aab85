* supply current in power-down, dark
* SUPPLIES
VSUP vdd 0 {vdd}

VSUPS vdds 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 0

* DIGITAL INPUTS
VPD pds 0 {vdd}
RPD pds pd 50
VRST rsts 0 {vdd}
RRST rsts rst_n 50
VCLK clks 0 0
RCLK clks clk 50

* scanner alone on its own supply, for its share
XSCANAPART clk rst_n pd sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 fa vdds 0 scanner
CSA0 sa0 0 5f
CSA1 sa1 0 5f
CSA2 sa2 0 5f
CSA3 sa3 0 5f
CSA4 sa4 0 5f
CSA5 sa5 0 5f
CSA6 sa6 0 5f
CSA7 sa7 0 5f
CSA8 sa8 0 5f
CSA9 sa9 0 5f
CSA10 sa10 0 5f
CSA11 sa11 0 5f
CSA12 sa12 0 5f
CSA13 sa13 0 5f
CSA14 sa14 0 5f
CSA15 sa15 0 5f
CFA fa 0 20f

* MEASUREMENT
.control
set num_threads=1
save i(vsup) i(vsups) v(xdut.xbias.st)
tran 5u 1m
meas tran isupply avg i(vsup) from=0.5m to=1m
meas tran iscanner avg i(vsups) from=0.5m to=1m
let current_na = -isupply*1e9
let scanner_na = -iscanner*1e9
meas tran startup_gate avg v(xdut.xbias.st) from=0.5m to=1m
let startup_gate_mv = startup_gate*1e3
echo "current_na = $&current_na"
echo "scanner_na = $&scanner_na"
echo "startup_gate_mv = $&startup_gate_mv"
.endc
.end
