* readout gain error and select settling, pixels 0 to 3 scanned at 100 us

* Gmin is lowered from 1 pS because its current across every junction is a large share of a 50 pA pixel.
* Gear integration avoids the trapezoidal ringing of the 20 ps pin node at microsecond steps.
.options gmin=1e-15 method=gear

* SUPPLIES
Vdd vdd 0 {vdd}
Vddro vddro 0 {vdd}

* CASCODE BIAS
* Bench replica of the cascode over a wide diode at 1 nA, standing in for the bias block
Ibias vdd vcas 1n
XREPCAS vcas vcas repmid 0 sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XREPDIODE repmid repmid 0 0 sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PIXELS
* ideal sources with a pixel's output capacitance
Ipix0 vdd out0 0.05n
Cpix0 out0 0 20f
Ipix1 vdd out1 0.36n
Cpix1 out1 0 20f
Ipix2 vdd out2 0.24n
Cpix2 out2 0 20f
Ipix3 vdd out3 1.0n
Cpix3 out3 0 20f
Ipix4 vdd out4 0.8n
Cpix4 out4 0 20f
Ipix5 vdd out5 0.3n
Cpix5 out5 0 20f
Ipix6 vdd out6 0.9n
Cpix6 out6 0 20f
Ipix7 vdd out7 0.6n
Cpix7 out7 0 20f
Ipix8 vdd out8 0.7n
Cpix8 out8 0 20f
Ipix9 vdd out9 0.15n
Cpix9 out9 0 20f
Ipix10 vdd out10 1.0n
Cpix10 out10 0 20f
Ipix11 vdd out11 0.4n
Cpix11 out11 0 20f
Ipix12 vdd out12 0.85n
Cpix12 out12 0 20f
Ipix13 vdd out13 0.2n
Cpix13 out13 0 20f
Ipix14 vdd out14 0.95n
Cpix14 out14 0 20f
Ipix15 vdd out15 0.65n
Cpix15 out15 0 20f

* STIMULUS
* pixel 0 from the operating point, pixels 1 and 2 for 100 us each, pixel 3 held for 300 us
Vsel0 seldrive0 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
Rsel0 seldrive0 sel0 50
Vsel1 seldrive1 0 pwl(0 0 100u 0 100.005u {vdd} 200u {vdd} 200.005u 0)
Rsel1 seldrive1 sel1 50
Vsel2 seldrive2 0 pwl(0 0 200u 0 200.005u {vdd} 300u {vdd} 300.005u 0)
Rsel2 seldrive2 sel2 50
Vsel3 seldrive3 0 pwl(0 0 300u 0 300.005u {vdd})
Rsel3 seldrive3 sel3 50
Vsel4 seldrive4 0 0
Rsel4 seldrive4 sel4 50
Vsel5 seldrive5 0 0
Rsel5 seldrive5 sel5 50
Vsel6 seldrive6 0 0
Rsel6 seldrive6 sel6 50
Vsel7 seldrive7 0 0
Rsel7 seldrive7 sel7 50
Vsel8 seldrive8 0 0
Rsel8 seldrive8 sel8 50
Vsel9 seldrive9 0 0
Rsel9 seldrive9 sel9 50
Vsel10 seldrive10 0 0
Rsel10 seldrive10 sel10 50
Vsel11 seldrive11 0 0
Rsel11 seldrive11 sel11 50
Vsel12 seldrive12 0 0
Rsel12 seldrive12 sel12 50
Vsel13 seldrive13 0 0
Rsel13 seldrive13 sel13 50
Vsel14 seldrive14 0 0
Rsel14 seldrive14 sel14 50
Vsel15 seldrive15 0 0
Rsel15 seldrive15 sel15 50

* PIN LOAD
Vpin pin 0 0.9
Rpin pin iout 10k

* DUT
Xdut out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 iout vcas vddro 0 readout

* MEASUREMENT
.control
set num_threads=1
save i(vpin) i(vddro) v(vcas) v(xdut.bus) v(xdut.mirrorin) v(xdut.mirrorout)
save @m.xdut.xsel0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdmp0.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsel1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdmp1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsel2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdmp2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsel3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdmp3.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 600u 0 0.2u

let ipin = -i(vpin)
let ipix0 = @m.xdut.xsel0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdmp0.msky130_fd_pr__nfet_01v8[id]
let ipix1 = @m.xdut.xsel1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdmp1.msky130_fd_pr__nfet_01v8[id]
let ipix2 = @m.xdut.xsel2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdmp2.msky130_fd_pr__nfet_01v8[id]
let ipix3 = @m.xdut.xsel3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdmp3.msky130_fd_pr__nfet_01v8[id]

* static gain at both ends of the range
meas tran pin_low avg ipin from=95u to=100u
meas tran pix_low avg ipix0 from=95u to=100u
meas tran pin_high avg ipin from=595u to=600u
meas tran pix_high avg ipix3 from=595u to=600u
let gain_error_pct = 100 * max(abs(pin_low / pix_low - 1), abs(pin_high / pix_high - 1))

* error at the end of each 100 us slot
let slot_error_pct = 0
meas tran pin1 avg ipin from=195u to=200u
meas tran pix1 avg ipix1 from=195u to=200u
let slot_error_pct = max(slot_error_pct, 100 * abs(pin1 / pix1 - 1))
meas tran pin2 avg ipin from=295u to=300u
meas tran pix2 avg ipix2 from=295u to=300u
let slot_error_pct = max(slot_error_pct, 100 * abs(pin2 / pix2 - 1))
meas tran pin3 avg ipin from=395u to=400u
meas tran pix3 avg ipix3 from=395u to=400u
let slot_error_pct = max(slot_error_pct, 100 * abs(pin3 / pix3 - 1))

* last exit from a 5% band around the pixel current after each select edge
let settle_us = 0
let window = (time gt 100u) * (time lt 200u)
let outside = abs(ipin - pix1) gt (0.05 * pix1)
let settle1 = max(0, vecmax(time * window * outside) - 100u) * 1e6
let settle_us = max(settle_us, settle1)
let window = (time gt 200u) * (time lt 300u)
let outside = abs(ipin - pix2) gt (0.05 * pix2)
let settle2 = max(0, vecmax(time * window * outside) - 200u) * 1e6
let settle_us = max(settle_us, settle2)
let window = (time gt 300u) * (time lt 400u)
let outside = abs(ipin - pix3) gt (0.05 * pix3)
let settle3 = max(0, vecmax(time * window * outside) - 300u) * 1e6
let settle_us = max(settle_us, settle3)

* headroom at 1 nA and readout supply
meas tran vbus_high avg v(xdut.bus) from=595u to=600u
meas tran vin_high avg v(xdut.mirrorin) from=595u to=600u
meas tran vout_high avg v(xdut.mirrorout) from=595u to=600u
meas tran vcas_mean avg v(vcas) from=595u to=600u
meas tran supply avg i(vddro) from=95u to=100u
let mirror_vds_v = min(vin_high, vout_high)
let bus_max_v = vbus_high
let vcas_v = vcas_mean
let supply_na = -supply * 1e9

echo "gain_error_pct = $&gain_error_pct"
echo "slot_error_pct = $&slot_error_pct"
echo "settle_us = $&settle_us"
echo "settle1_us = $&settle1"
echo "settle2_us = $&settle2"
echo "settle3_us = $&settle3"
echo "mirror_vds_v = $&mirror_vds_v"
echo "bus_max_v = $&bus_max_v"
echo "vcas_v = $&vcas_v"
echo "supply_na = $&supply_na"
.endc
.end
