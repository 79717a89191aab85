* whole macro woken from power-down and scanned, 2:1 step at 2 nA
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 2
.param w0=0.6667 w1=0.6667 w2=0.6667 w3=0.6667 w4=0.6667 w5=0.6667 w6=0.6667 w7=0.6667
.param w8=1.3333 w9=1.3333 w10=1.3333 w11=1.3333 w12=1.3333 w13=1.3333 w14=1.3333 w15=1.3333

* DIGITAL INPUTS
* power-down released at 0.2 ms
VPD pds 0 PWL(0 {vdd} 0.2m {vdd} 0.200005m 0)
RPD pds pd 50
VRST rsts 0 {vdd}
RRST rsts rst_n 50
* clock with a corner every 0.1 ns through its 5 ns edges
.include ../build/stimulus/clock_scan.spice
RCLK clks clk 50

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
