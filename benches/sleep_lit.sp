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
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(ph{$k})
end
save v(xdut.vcl)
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
