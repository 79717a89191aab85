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
save @m.xdut.xro.xsel0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel15.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp15.msky130_fd_pr__nfet_01v8[id]
tran 10u 8m
let out0 = @m.xdut.xro.xsel0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp0.msky130_fd_pr__nfet_01v8[id]
let out1 = @m.xdut.xro.xsel1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp1.msky130_fd_pr__nfet_01v8[id]
let out2 = @m.xdut.xro.xsel2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp2.msky130_fd_pr__nfet_01v8[id]
let out3 = @m.xdut.xro.xsel3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp3.msky130_fd_pr__nfet_01v8[id]
let out4 = @m.xdut.xro.xsel4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp4.msky130_fd_pr__nfet_01v8[id]
let out5 = @m.xdut.xro.xsel5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp5.msky130_fd_pr__nfet_01v8[id]
let out6 = @m.xdut.xro.xsel6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp6.msky130_fd_pr__nfet_01v8[id]
let out7 = @m.xdut.xro.xsel7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp7.msky130_fd_pr__nfet_01v8[id]
let out8 = @m.xdut.xro.xsel8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp8.msky130_fd_pr__nfet_01v8[id]
let out9 = @m.xdut.xro.xsel9.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp9.msky130_fd_pr__nfet_01v8[id]
let out10 = @m.xdut.xro.xsel10.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp10.msky130_fd_pr__nfet_01v8[id]
let out11 = @m.xdut.xro.xsel11.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp11.msky130_fd_pr__nfet_01v8[id]
let out12 = @m.xdut.xro.xsel12.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp12.msky130_fd_pr__nfet_01v8[id]
let out13 = @m.xdut.xro.xsel13.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp13.msky130_fd_pr__nfet_01v8[id]
let out14 = @m.xdut.xro.xsel14.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp14.msky130_fd_pr__nfet_01v8[id]
let out15 = @m.xdut.xro.xsel15.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp15.msky130_fd_pr__nfet_01v8[id]
write sweep.raw out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
.endc
.end
