* lowest cone voltage in power-down with 20 nA on every pixel
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 20

* DIGITAL INPUTS
VPD pds 0 {vdd}
RPD pds pd 50
VRST rsts 0 {vdd}
RRST rsts rst_n 50
VCLK clks 0 0
RCLK clks clk 50

* MEASUREMENT
.control
set num_threads=1
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(xdut.vcl)
tran 5u 1m
let lowest = v(ph0)
foreach node ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
  let lowest = min(lowest, v($node))
end
meas tran cone_min_v min lowest from=0.5m to=1m
meas tran clamp_line_v avg v(xdut.vcl) from=0.5m to=1m
echo "cone_min_v = $&cone_min_v"
echo "clamp_line_v = $&clamp_line_v"
.endc
.end
