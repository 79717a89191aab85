* whole macro drawn and extracted, woken from power-down and scanned, 2:1 step at 2 nA, read at the pin alone
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* SOLVER
* KLU halves the run of the clocked decks, whose every clock edge forces short steps on a large matrix.
.options klu

* STIMULUS
.include scan_stimulus.spice

* MEASUREMENT
* The extraction renumbers the macro's devices, so only the pin and the frame strobe are read.
.control
set num_threads=1
save i(vpin) v(frame)
tran 1u 3.7m
let ipin = -i(vpin)
let frame_v = v(frame)
write macro_scan.raw ipin frame_v
.endc
.end
