* edge ratio of a 2:1 step at 2 nA mean at the extreme codes, DG = 0 with DH = 3, then DG = 3 with DH = 0
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 2
.param w0=0.6667 w1=0.6667 w2=0.6667 w3=0.6667 w4=0.6667 w5=0.6667 w6=0.6667 w7=0.6667
.param w8=1.3333 w9=1.3333 w10=1.3333 w11=1.3333 w12=1.3333 w13=1.3333 w14=1.3333 w15=1.3333
.param cg0=0 cg1=0 ch0=1 ch1=1

* DIGITAL INPUTS
VPD pds 0 0
RPD pds pd 50
VRST rsts 0 PWL(0 0 5u 0 5.005u {vdd})
RRST rsts rst_n 50
VCLK clks 0 0
RCLK clks clk 50

* MEASUREMENT
.control
set num_threads=1
foreach k 7 8
  save @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
tran 10u 2m
foreach k 7 8
  let out{$k} = @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
write extreme_edge_g0h3.raw out7 out8
alterparam cg0 = 1
alterparam cg1 = 1
alterparam ch0 = 0
alterparam ch1 = 0
reset
foreach k 7 8
  save @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
tran 10u 2m
foreach k 7 8
  let out{$k} = @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
write extreme_edge_g3h0.raw out7 out8
.endc
.end
