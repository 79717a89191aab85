* outputs of two abutted macros under uniform light at 2 nA, one mismatch sample
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include abut_harness.spice

* STIMULUS
VLVL lvl 0 2

* TWO MACROS IN ONE LINE
XA lvl pd clk rst_n dg0 dg1 dh0 dh1 open_cl open_hl seam_c seam_h vdd lit_newlume
XB lvl pd clk rst_n dg0 dg1 dh0 dh1 seam_c seam_h open_cr open_hr vdd lit_newlume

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
write abut_uniform.raw $outputs
.endc
.end
