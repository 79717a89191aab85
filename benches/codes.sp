* diffusivity codes of the bias, g and h seen by pixel copies

* SUPPLIES
Vdd vdd 0 {vdd}

* STIMULUS
* DG and DH step together through codes 0 to 3, one millisecond each
Vpd pdin 0 0
Rpd pdin pd 50
Vdg0 dg0in 0 pwl(0 0 1m 0 1.000005m {vdd} 2m {vdd} 2.000005m 0 3m 0 3.000005m {vdd})
Vdg1 dg1in 0 pwl(0 0 2m 0 2.000005m {vdd})
Vdh0 dh0in 0 pwl(0 0 1m 0 1.000005m {vdd} 2m {vdd} 2.000005m 0 3m 0 3.000005m {vdd})
Vdh1 dh1in 0 pwl(0 0 2m 0 2.000005m {vdd})
Rdg0 dg0in dg0 50
Rdg1 dg1in dg1 50
Rdh0 dh0in dh0 50
Rdh1 dh1in dh1 50

* DUT
xdut vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd 0 bias

.include reference_sense.spice

* PAIR LEVELS
* Each level is the listed one plus a shift, zero here, that the model sets to measure the same pairs over small
* steps. The shift is added rather than the level made a parameter, because a level read from a .param can differ
* from the literal in its last bit, and that alone moves the table's figures in the sixth digit.
.param cone_a_shift=0 cone_b_shift=0 hc_a_shift=0 hc_b_shift=0

* CONE PAIR
* The copies sit at the level V0 of the bias, where a pixel carrying Ia sits, so that
* every corner is measured at the operating point of the array and not at a fixed voltage.
Bca ca 0 v = v(xdut.v0) - 0.01 + {cone_a_shift}
Bcb cb 0 v = v(xdut.v0) + 0.03 + {cone_b_shift}
Vda da 0 0.6
Vdb db 0 0.6
Xconva da vr ca 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xconvb db vr cb 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vga ga ca 0
Vgb gb cb 0
Xdiffg gb vg ga 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HORIZONTAL-CELL PAIR
Bha ha 0 v = v(xdut.v0) + 0.16 + {hc_a_shift}
Bhb hb 0 v = v(xdut.v0) + 0.21 + {hc_b_shift}
Vma ma 0 1.0
Vmb mb 0 1.0
Xleaka ma vu ha 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xleakb mb vu hb 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vka ka ha 0
Vkb kb hb 0
Xdiffh kb vh ka 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MEASUREMENT
.control
set num_threads=1
save v(xdut.v0) v(xdut.v1) i(vda) i(vdb) i(vgb) i(vma) i(vmb) i(vkb) i(vsense)
tran 1u 4m 0 5u
let iref = abs(i(vsense))
meas tran xa0 avg i(vda) from=0.8m to=1m
meas tran xb0 avg i(vdb) from=0.8m to=1m
meas tran ig0 avg i(vgb) from=0.8m to=1m
meas tran ya0 avg i(vma) from=0.8m to=1m
meas tran yb0 avg i(vmb) from=0.8m to=1m
meas tran ih0 avg i(vkb) from=0.8m to=1m
let g0 = ig0 / (xa0 - xb0)
let h0 = ih0 / (ya0 - yb0)
meas tran xa1 avg i(vda) from=1.8m to=2m
meas tran xb1 avg i(vdb) from=1.8m to=2m
meas tran ig1 avg i(vgb) from=1.8m to=2m
meas tran ya1 avg i(vma) from=1.8m to=2m
meas tran yb1 avg i(vmb) from=1.8m to=2m
meas tran ih1 avg i(vkb) from=1.8m to=2m
let g1 = ig1 / (xa1 - xb1)
let h1 = ih1 / (ya1 - yb1)
meas tran xa2 avg i(vda) from=2.8m to=3m
meas tran xb2 avg i(vdb) from=2.8m to=3m
meas tran ig2 avg i(vgb) from=2.8m to=3m
meas tran ya2 avg i(vma) from=2.8m to=3m
meas tran yb2 avg i(vmb) from=2.8m to=3m
meas tran ih2 avg i(vkb) from=2.8m to=3m
let g2 = ig2 / (xa2 - xb2)
let h2 = ih2 / (ya2 - yb2)
meas tran xa3 avg i(vda) from=3.8m to=4m
meas tran xb3 avg i(vdb) from=3.8m to=4m
meas tran ig3 avg i(vgb) from=3.8m to=4m
meas tran ya3 avg i(vma) from=3.8m to=4m
meas tran yb3 avg i(vmb) from=3.8m to=4m
meas tran ih3 avg i(vkb) from=3.8m to=4m
let g3 = ig3 / (xa3 - xb3)
let h3 = ih3 / (ya3 - yb3)
meas tran irefa avg iref from=1.8m to=2m
meas tran level avg v(xdut.v0) from=1.8m to=2m
meas tran level1 avg v(xdut.v1) from=1.8m to=2m
let glist = vector(4)
let glist[0] = abs(g0 / 0.02 - 1)
let glist[1] = abs(g1 / 0.06 - 1)
let glist[2] = abs(g2 / 0.10 - 1)
let glist[3] = abs(g3 / 0.14 - 1)
let hlist = vector(4)
let hlist[0] = abs(h0 / 1.10 - 1)
let hlist[1] = abs(h1 / 1.20 - 1)
let hlist[2] = abs(h2 / 1.30 - 1)
let hlist[3] = abs(h3 / 1.40 - 1)
let worst = 100 * max(vecmax(glist), vecmax(hlist))
let iref_na = irefa * 1e9
echo "g_code0 = $&g0"
echo "g_code1 = $&g1"
echo "g_code2 = $&g2"
echo "g_code3 = $&g3"
echo "h_code0 = $&h0"
echo "h_code1 = $&h1"
echo "h_code2 = $&h2"
echo "h_code3 = $&h3"
echo "code_error_pct = $&worst"
echo "iref_na = $&iref_na"
echo "v0 = $&level"
echo "v1 = $&level1"
.endc
.end
