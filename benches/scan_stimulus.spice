* LIGHT
* 2:1 step between pixels 7 and 8 at 2 nA mean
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
