* dark bar: pixel 8 at 10% of its neighbours for 1 ms, at 2 nA and at 200 pA
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 PWL(0 2 4m 2 4.01m 0.2)
.param w8=0
* pixel 8 on its own level
VLVL8 lvl8 0 PWL(0 2 1m 2 1.01m 0.2 2m 0.2 2.01m 2 4m 2 4.01m 0.2 7m 0.2 7.01m 0.02 8m 0.02 8.01m 0.2)
GBAR ph8 0 lvl8 0 1n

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
save @m.xdut.xro.xsel8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp8.msky130_fd_pr__nfet_01v8[id] v(ph8)
tran 5u 12m
let out8 = @m.xdut.xro.xsel8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp8.msky130_fd_pr__nfet_01v8[id]
meas tran peak_vc_2n max v(ph8) from=1m to=2.01m
meas tran peak_vc_200p max v(ph8) from=7m to=8.01m
echo "peak_vc_2n = $&peak_vc_2n"
echo "peak_vc_200p = $&peak_vc_200p"
write bar.raw out8
.endc
.end
