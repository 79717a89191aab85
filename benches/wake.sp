* wake-up from power-down release, 2:1 step at 200 pA mean
* SUPPLIES
VSUP vdd 0 {vdd}
VHALF half 0 {vdd/2}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 0.2
.param w0=0.6667 w1=0.6667 w2=0.6667 w3=0.6667 w4=0.6667 w5=0.6667 w6=0.6667 w7=0.6667
.param w8=1.3333 w9=1.3333 w10=1.3333 w11=1.3333 w12=1.3333 w13=1.3333 w14=1.3333 w15=1.3333

* DIGITAL INPUTS
* power-down released at 0.2 ms
VPD pds 0 PWL(0 {vdd} 0.2m {vdd} 0.200005m 0)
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
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end
save v(ph7) v(ph8) v(xdut.xarray.h7) v(xdut.xarray.h8) v(xdut.xarray.xp7_m) v(xdut.xarray.xp8_m) v(ut) v(half)
save v(xdut.vr) v(xdut.vu) v(xdut.vg) v(xdut.vh) v(xdut.vt) v(xdut.vcl) v(xdut.hold)
tran 5u 2.2m
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let out{$k} = @m.xdut.xro.xsel{$k}.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xro.xdmp{$k}.msky130_fd_pr__nfet_01v8[id]
end

* hold release, the first fall of HOLD through vdd/2 after PD release
* The lines' errors are read 1 us before that crossing, where the cone nodes are let go, because the edge itself
* kicks VR through the array's hold line and VCL with the hold devices' channel charge.
meas tran release when v(xdut.hold)=v(half) fall=1 td=0.2m
let release_start = release - 1u
let release_us = (release - 0.2m) * 1e6
echo "hold_release_us = $&release_us"

* bias lines: settling to 2 mV, error at hold release, and the band of each line
foreach line vr vu vg vh vt vcl
  meas tran final_$line find v(xdut.$line) at=2.2m
  meas tran held_$line find v(xdut.$line) at=$&release_start
  let outside = time * (abs(v(xdut.$line) - final_$line) gt 2m)
  meas tran last_$line max outside
  let settle = max(0, (last_$line - 0.2m) * 1e6)
  echo "settle_{$line}_us = $&settle"
end
foreach line vr vu vg vh vcl
  let error = (held_$line - final_$line) * 1e3
  echo "err_{$line}_mv = $&error"
end

* VR and VU within 0.5 mV, VG, VH and VCL within 5 mV
let misses = (abs(v(xdut.vr) - final_vr) gt 0.5m) + (abs(v(xdut.vu) - final_vu) gt 0.5m)
let misses = misses + (abs(v(xdut.vg) - final_vg) gt 5m) + (abs(v(xdut.vh) - final_vh) gt 5m)
let misses = misses + (abs(v(xdut.vcl) - final_vcl) gt 5m)
let outside = time * (misses gt 0)
meas tran last_outside max outside
let lines_in_band_us = max(0, (last_outside - 0.2m) * 1e6)
echo "lines_in_band_us = $&lines_in_band_us"

* dim and bright edge pixels
meas tran vc7 find v(ph7) at=2.2m
meas tran vh7 find v(xdut.xarray.h7) at=2.2m
meas tran vm7 find v(xdut.xarray.xp7_m) at=2.2m
meas tran vc8 find v(ph8) at=2.2m
meas tran vh8 find v(xdut.xarray.h8) at=2.2m
meas tran vm8 find v(xdut.xarray.xp8_m) at=2.2m
echo "vc7 = $&vc7"
echo "vh7 = $&vh7"
echo "vm7 = $&vm7"
echo "vc8 = $&vc8"
echo "vh8 = $&vh8"
echo "vm8 = $&vm8"
meas tran utv find v(ut) at=2.2m
let headroom_ut = (vh7 - vc7) / utv
echo "headroom_ut = $&headroom_ut"
write wake.raw out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
.endc
.end
