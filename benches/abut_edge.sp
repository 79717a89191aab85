* edge ratios of two abutted macros, 2:1 steps at the seam and inside each macro, 2 nA mean
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include abut_harness.spice

* STIMULUS
* Each macro holds the edge bench's step between its pixels 7 and 8, so the seam joins a bright pixel 15 to a dim
* pixel 0. Every edge then lies eight pixels from the next edge or from an end of the line, about twice the reach
* of the surround at 2 nA.
VLVL lvl 0 2
.param dim=0.6667 bright=1.3333

* TWO MACROS IN ONE LINE
XA lvl pd clk rst_n dg0 dg1 dh0 dh1 open_cl open_hl seam_c seam_h vdd lit_newlume
+ w0={dim} w1={dim} w2={dim} w3={dim} w4={dim} w5={dim} w6={dim} w7={dim}
+ w8={bright} w9={bright} w10={bright} w11={bright} w12={bright} w13={bright} w14={bright} w15={bright}
XB lvl pd clk rst_n dg0 dg1 dh0 dh1 seam_c seam_h open_cr open_hr vdd lit_newlume
+ w0={dim} w1={dim} w2={dim} w3={dim} w4={dim} w5={dim} w6={dim} w7={dim}
+ w8={bright} w9={bright} w10={bright} w11={bright} w12={bright} w13={bright} w14={bright} w15={bright}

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
foreach m a b
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save @m.x{$m}.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] @m.x{$m}.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
  end
end
tran 10u 2m
set outputs = ( )
foreach m a b
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let out{$m}{$k} = @m.x{$m}.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] + @m.x{$m}.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
    set outputs = ( $outputs out{$m}{$k} )
  end
end
write abut_edge.raw $outputs
.endc
.end
