* edge ratio at 0.2, 2 and 20 nA mean
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 PWL(0 0.2 4m 0.2 4.01m 2 6m 2 6.01m 20)
.param w0=0.6667 w1=0.6667 w2=0.6667 w3=0.6667 w4=0.6667 w5=0.6667 w6=0.6667 w7=0.6667
.param w8=1.3333 w9=1.3333 w10=1.3333 w11=1.3333 w12=1.3333 w13=1.3333 w14=1.3333 w15=1.3333

* DIGITAL INPUTS
VPD pds 0 0
RPD pds pd 50
VRST rsts 0 PWL(0 0 5u 0 5.005u {vdd})
RRST rsts rst_n 50
VCLK clks 0 0
RCLK clks clk 50

* MEASUREMENT
* Every output is written so that the datasheet can draw the profiles at the three levels.
.control
set num_threads=1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
tran 10u 8m
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let out{$k} = @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
write sweep.raw out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
.endc
.end
