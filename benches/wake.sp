* wake-up from power-down release, 2:1 step at 200 pA mean
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 0.2
.param w0=0.6667 w1=0.6667 w2=0.6667 w3=0.6667 w4=0.6667 w5=0.6667 w6=0.6667 w7=0.6667
.param w8=1.3333 w9=1.3333 w10=1.3333 w11=1.3333 w12=1.3333 w13=1.3333 w14=1.3333 w15=1.3333

* DIGITAL INPUTS
* power-down released at 1 ms
VPD pds 0 PWL(0 {vdd} 1m {vdd} 1.000005m 0)
RPD pds pd 50
VRST rsts 0 PWL(0 0 5u 0 5.005u {vdd})
RRST rsts rst_n 50
VCLK clks 0 0
RCLK clks clk 50

* thermal voltage, for the conveyor headroom
BUT ut 0 V = 8.617333e-5*(temper + 273.15)

* MEASUREMENT
.control
set num_threads=1
save @m.xdut.xro.xsel0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp12.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp14.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xsel15.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp15.msky130_fd_pr__nfet_01v8[id] v(ph7) v(ph8) v(xdut.xarray.h7) v(xdut.xarray.h8) v(xdut.xarray.xp7_m) v(xdut.xarray.xp8_m) v(ut) v(xdut.vr) v(xdut.vu) v(xdut.vg) v(xdut.vh) v(xdut.vt) v(xdut.vcl)
tran 5u 4m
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
* bias lines: last time each lies more than 2 mV from its final value, after the release at 1 ms
foreach line vr vu vg vh vt vcl
  meas tran final_$line find v(xdut.$line) at=4m
  let outside = time * (abs(v(xdut.$line) - final_$line) gt 2m)
  meas tran last_$line max outside
  let settle = max(0, (last_$line - 1m) * 1e6)
  echo "settle_{$line}_us = $&settle"
end
meas tran vc7 find v(ph7) at=4m
meas tran vh7 find v(xdut.xarray.h7) at=4m
meas tran vm7 find v(xdut.xarray.xp7_m) at=4m
meas tran vc8 find v(ph8) at=4m
meas tran vh8 find v(xdut.xarray.h8) at=4m
meas tran vm8 find v(xdut.xarray.xp8_m) at=4m
echo "vc7 = $&vc7"
echo "vh7 = $&vh7"
echo "vm7 = $&vm7"
echo "vc8 = $&vc8"
echo "vh8 = $&vh8"
echo "vm8 = $&vm8"
meas tran utv find v(ut) at=4m
let headroom_ut = (vh7 - vc7) / utv
echo "headroom_ut = $&headroom_ut"
write wake.raw out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
.endc
.end
