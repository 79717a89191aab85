* whole macro woken from power-down and scanned, 2:1 step at 2 nA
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
.control
set num_threads=1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
save i(vpin) v(frame)
tran 1u 3.7m
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let out{$k} = @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
let ipin = -i(vpin)
let frame_v = v(frame)
write scan.raw out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 ipin frame_v
.endc
.end
