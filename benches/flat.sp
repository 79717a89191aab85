* outputs four pixels from a 0.4 to 4 nA step and from the row ends
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 1
.param w0=0.4 w1=0.4 w2=0.4 w3=0.4 w4=0.4 w5=0.4 w6=0.4 w7=0.4
.param w8=4 w9=4 w10=4 w11=4 w12=4 w13=4 w14=4 w15=4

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
foreach k 3 4 11 12
  save @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
save v(ph7) v(ph8)
tran 10u 2m
foreach k 3 4 11 12
  let out{$k} = @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
meas tran vc7_max max v(ph7) from=1.9m to=2m
meas tran vc8_max max v(ph8) from=1.9m to=2m
let vc_max = max(vc7_max, vc8_max)
echo "vc_max = $&vc_max"
write flat.raw out3 out4 out11 out12
.endc
.end
