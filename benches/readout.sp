* readout gain, slot error and select settling, with the bias block giving VCAS

* Gmin is lowered from 1 pS because its current across every junction is a large share of a 50 pA input.
.options gmin=1e-15

* SUPPLIES
Vdd vdd 0 {vdd}
Vddro vddro 0 {vdd}  $ readout alone, for its supply current

* CASCODE BIAS
* The bias block is not a cell of the readout's own configuration, so its schematic is part of the fixture here.
.include ../cells/bias.spice
.include default_code.spice
Vpd pdin 0 0
Vdg0 dg0in 0 {vdd*cg0}
Vdg1 dg1in 0 {vdd*cg1}
Vdh0 dh0in 0 {vdd*ch0}
Vdh1 dh1in 0 {vdd*ch1}
Rpd pdin pd 50
Rdg0 dg0in dg0 50
Rdg1 dg1in dg1 50
Rdh0 dh0in dh0 50
Rdh1 dh1in dh1 50
XBIAS vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd 0 bias

* INPUTS
* Outputs of the 2:1 frame at 2 nA, in nA. They are the default code's edge outputs at tt and are retyped when
* the design changes.
.param frame0=0.2101 frame1=0.2101 frame2=0.2101 frame3=0.2098 frame4=0.2089 frame5=0.2051 frame6=0.1909 frame7=0.1586
+ frame8=0.2410 frame9=0.2210 frame10=0.2135 frame11=0.2115 frame12=0.2110 frame13=0.2109 frame14=0.2109 frame15=0.2109
* Each input is a current source with a pixel output's capacitance, read through a zero-volt source.
* Pixel 2 starts at 0.05 nA for the gain run. Pixel 0 holds 0.36 nA and pixel 1 steps through the sweep levels
* while the other is selected.
Iin0 vdd pix0 pwl(0 {frame0*1n} 2050u {frame0*1n} 2051u 0.36n)
Cin0 pix0 0 20f
Vin0 pix0 out0 0
Iin1 vdd pix1 pwl(0 {frame1*1n} 2050u {frame1*1n} 2051u 0.05n 2510u 0.05n 2511u 0.1n 2910u 0.1n 2911u 0.24n 3310u 0.24n 3311u 0.5n 3710u 0.5n 3711u 1n)
Cin1 pix1 0 20f
Vin1 pix1 out1 0
Iin2 vdd pix2 pwl(0 0.05n 410u 0.05n 411u {frame2*1n})
Cin2 pix2 0 20f
Vin2 pix2 out2 0
Iin3 vdd pix3 {frame3*1n}
Cin3 pix3 0 20f
Vin3 pix3 out3 0
Iin4 vdd pix4 {frame4*1n}
Cin4 pix4 0 20f
Vin4 pix4 out4 0
Iin5 vdd pix5 {frame5*1n}
Cin5 pix5 0 20f
Vin5 pix5 out5 0
Iin6 vdd pix6 {frame6*1n}
Cin6 pix6 0 20f
Vin6 pix6 out6 0
Iin7 vdd pix7 {frame7*1n}
Cin7 pix7 0 20f
Vin7 pix7 out7 0
Iin8 vdd pix8 {frame8*1n}
Cin8 pix8 0 20f
Vin8 pix8 out8 0
Iin9 vdd pix9 {frame9*1n}
Cin9 pix9 0 20f
Vin9 pix9 out9 0
Iin10 vdd pix10 {frame10*1n}
Cin10 pix10 0 20f
Vin10 pix10 out10 0
Iin11 vdd pix11 {frame11*1n}
Cin11 pix11 0 20f
Vin11 pix11 out11 0
Iin12 vdd pix12 {frame12*1n}
Cin12 pix12 0 20f
Vin12 pix12 out12 0
Iin13 vdd pix13 {frame13*1n}
Cin13 pix13 0 20f
Vin13 pix13 out13 0
Iin14 vdd pix14 {frame14*1n}
Cin14 pix14 0 20f
Vin14 pix14 out14 0
Iin15 vdd pix15 {frame15*1n}
Cin15 pix15 0 20f
Vin15 pix15 out15 0

* SELECT
* Pixel 2 is read at 0.05 nA from the operating point to 400 us. Pixel 15 then ends the previous frame, and
* pixels 0 to 15 are read for 100 us each from 500 us. From 2.1 ms the sweep alternates pixel 0 at 0.36 nA
* (100 us) with pixel 1 at each level (300 us), the last at 1 nA.
Vsel0 seldrive0 0 pwl(0 0 500u 0 500.005u {vdd} 600u {vdd} 600.005u 0 2100u 0 2100.005u {vdd} 2200u {vdd} 2200.005u 0 2500u 0 2500.005u {vdd} 2600u {vdd} 2600.005u 0 2900u 0 2900.005u {vdd} 3000u {vdd} 3000.005u 0 3300u 0 3300.005u {vdd} 3400u {vdd} 3400.005u 0 3700u 0 3700.005u {vdd} 3800u {vdd} 3800.005u 0)
Rsel0 seldrive0 sel0 50
Vsel1 seldrive1 0 pwl(0 0 600u 0 600.005u {vdd} 700u {vdd} 700.005u 0 2200u 0 2200.005u {vdd} 2500u {vdd} 2500.005u 0 2600u 0 2600.005u {vdd} 2900u {vdd} 2900.005u 0 3000u 0 3000.005u {vdd} 3300u {vdd} 3300.005u 0 3400u 0 3400.005u {vdd} 3700u {vdd} 3700.005u 0 3800u 0 3800.005u {vdd})
Rsel1 seldrive1 sel1 50
Vsel2 seldrive2 0 pwl(0 {vdd} 400u {vdd} 400.005u 0 700u 0 700.005u {vdd} 800u {vdd} 800.005u 0)
Rsel2 seldrive2 sel2 50
Vsel3 seldrive3 0 pwl(0 0 800u 0 800.005u {vdd} 900u {vdd} 900.005u 0)
Rsel3 seldrive3 sel3 50
Vsel4 seldrive4 0 pwl(0 0 900u 0 900.005u {vdd} 1000u {vdd} 1000.005u 0)
Rsel4 seldrive4 sel4 50
Vsel5 seldrive5 0 pwl(0 0 1000u 0 1000.005u {vdd} 1100u {vdd} 1100.005u 0)
Rsel5 seldrive5 sel5 50
Vsel6 seldrive6 0 pwl(0 0 1100u 0 1100.005u {vdd} 1200u {vdd} 1200.005u 0)
Rsel6 seldrive6 sel6 50
Vsel7 seldrive7 0 pwl(0 0 1200u 0 1200.005u {vdd} 1300u {vdd} 1300.005u 0)
Rsel7 seldrive7 sel7 50
Vsel8 seldrive8 0 pwl(0 0 1300u 0 1300.005u {vdd} 1400u {vdd} 1400.005u 0)
Rsel8 seldrive8 sel8 50
Vsel9 seldrive9 0 pwl(0 0 1400u 0 1400.005u {vdd} 1500u {vdd} 1500.005u 0)
Rsel9 seldrive9 sel9 50
Vsel10 seldrive10 0 pwl(0 0 1500u 0 1500.005u {vdd} 1600u {vdd} 1600.005u 0)
Rsel10 seldrive10 sel10 50
Vsel11 seldrive11 0 pwl(0 0 1600u 0 1600.005u {vdd} 1700u {vdd} 1700.005u 0)
Rsel11 seldrive11 sel11 50
Vsel12 seldrive12 0 pwl(0 0 1700u 0 1700.005u {vdd} 1800u {vdd} 1800.005u 0)
Rsel12 seldrive12 sel12 50
Vsel13 seldrive13 0 pwl(0 0 1800u 0 1800.005u {vdd} 1900u {vdd} 1900.005u 0)
Rsel13 seldrive13 sel13 50
Vsel14 seldrive14 0 pwl(0 0 1900u 0 1900.005u {vdd} 2000u {vdd} 2000.005u 0)
Rsel14 seldrive14 sel14 50
Vsel15 seldrive15 0 pwl(0 0 400u 0 400.005u {vdd} 500u {vdd} 500.005u 0 2000u 0 2000.005u {vdd} 2100u {vdd} 2100.005u 0)
Rsel15 seldrive15 sel15 50

* PIN LOAD
Vpin pin 0 0.9
Rpin pin iout 10k

* DUT
.include ../cells/readout.spice
Xdut out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 iout vcas vddro 0 readout

* MEASUREMENT
.control
set num_threads=1
save i(vpin) i(vddro) v(vcas) v(xdut.bus) v(xdut.mirrorin) v(xdut.mirrorout)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save i(vin{$k})
end
tran 0.1u 4.1m 0 0.2u
let ipin = -i(vpin)

* frame in scan order
* Each slot is judged on its last 5 us. The settling time is the last exit of the pin current from a 5% band
* around its own final value after the select edge, so a static gain error does not count as settling.
let slot_error_pct = 0
let settle_us = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let edge = 500u + $k * 100u
  let stop = edge + 100u
  let tail = stop - 5u
  meas tran pin_slot avg ipin from=$&tail to=$&stop
  meas tran input_slot avg i(vin{$k}) from=$&tail to=$&stop
  let slot_error_pct = max(slot_error_pct, 100 * abs(pin_slot / input_slot - 1))
  let outside = (time gt edge) * (time lt stop) * (abs(ipin - pin_slot) gt 0.05 * pin_slot)
  let settle_us = max(settle_us, max(0, vecmax(time * outside) - edge) * 1e6)
end

* settling against output current
* Pixel 1 at each level for 300 us, each after 100 us of pixel 0 at 0.36 nA
let step = 0
foreach level 0p05 0p10 0p24 0p50 1p00
  let edge = 2200u + step * 400u
  let stop = edge + 300u
  let tail = stop - 5u
  meas tran pin_level avg ipin from=$&tail to=$&stop
  let outside = (time gt edge) * (time lt stop) * (abs(ipin - pin_level) gt 0.05 * pin_level)
  let settle = max(0, vecmax(time * outside) - edge) * 1e6
  echo "settle_{$level}_us = $&settle"
  let step = step + 1
end

* gain, settled
* 0.05 nA at the end of the first 400 us, 1 nA at the end of the sweep
meas tran pin_low avg ipin from=395u to=400u
meas tran input_low avg i(vin2) from=395u to=400u
meas tran pin_high avg ipin from=4095u to=4100u
meas tran input_high avg i(vin1) from=4095u to=4100u
let gain_0p05_pct = 100 * (pin_low / input_low - 1)
let gain_1p00_pct = 100 * (pin_high / input_high - 1)
let gain_error_pct = max(abs(gain_0p05_pct), abs(gain_1p00_pct))

* headroom at 1 nA and readout supply
meas tran bus_high avg v(xdut.bus) from=4095u to=4100u
meas tran mirrorin_high avg v(xdut.mirrorin) from=4095u to=4100u
meas tran mirrorout_high avg v(xdut.mirrorout) from=4095u to=4100u
meas tran vcas_mean avg v(vcas) from=4095u to=4100u
meas tran supply avg i(vddro) from=300u to=400u
let mirror_vds_v = min(mirrorin_high, mirrorout_high)
let supply_na = -1e9 * supply

echo "slot_error_pct = $&slot_error_pct"
echo "settle_us = $&settle_us"
echo "gain_error_pct = $&gain_error_pct"
echo "gain_1p00_pct = $&gain_1p00_pct"
echo "gain_0p05_pct = $&gain_0p05_pct"
echo "mirror_vds_v = $&mirror_vds_v"
echo "bus_max_v = $&bus_high"
echo "vcas_v = $&vcas_mean"
echo "supply_na = $&supply_na"
.endc
.end
