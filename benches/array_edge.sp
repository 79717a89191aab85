* edge ratio of the drawn array, 2:1 step at 2 nA mean
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
* The bias generator is not a cell of this configuration, so its schematic stays in the deck as part of the
* fixture, like the photodiodes and the loads. It is signed off with the macro.
.include ../cells/newlume_array.spice
.include ../cells/bias.spice
XARRAY ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vr vu vg vh vt vcl hold vdd 0 newlume_array
XBIAS vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd 0 bias

* PHOTODIODES
* Each photocurrent is its weight times the level on node lvl, in nA per volt.
.param w0=0.6667 w1=0.6667 w2=0.6667 w3=0.6667 w4=0.6667 w5=0.6667 w6=0.6667 w7=0.6667
.param w8=1.3333 w9=1.3333 w10=1.3333 w11=1.3333 w12=1.3333 w13=1.3333 w14=1.3333 w15=1.3333
VLVL lvl 0 2
XPD0 0 ph0 sky130_fd_pr__photodiode area=400 perim=80
XPD1 0 ph1 sky130_fd_pr__photodiode area=400 perim=80
XPD2 0 ph2 sky130_fd_pr__photodiode area=400 perim=80
XPD3 0 ph3 sky130_fd_pr__photodiode area=400 perim=80
XPD4 0 ph4 sky130_fd_pr__photodiode area=400 perim=80
XPD5 0 ph5 sky130_fd_pr__photodiode area=400 perim=80
XPD6 0 ph6 sky130_fd_pr__photodiode area=400 perim=80
XPD7 0 ph7 sky130_fd_pr__photodiode area=400 perim=80
XPD8 0 ph8 sky130_fd_pr__photodiode area=400 perim=80
XPD9 0 ph9 sky130_fd_pr__photodiode area=400 perim=80
XPD10 0 ph10 sky130_fd_pr__photodiode area=400 perim=80
XPD11 0 ph11 sky130_fd_pr__photodiode area=400 perim=80
XPD12 0 ph12 sky130_fd_pr__photodiode area=400 perim=80
XPD13 0 ph13 sky130_fd_pr__photodiode area=400 perim=80
XPD14 0 ph14 sky130_fd_pr__photodiode area=400 perim=80
XPD15 0 ph15 sky130_fd_pr__photodiode area=400 perim=80

GPH0 ph0 0 lvl 0 {w0*1n}
GPH1 ph1 0 lvl 0 {w1*1n}
GPH2 ph2 0 lvl 0 {w2*1n}
GPH3 ph3 0 lvl 0 {w3*1n}
GPH4 ph4 0 lvl 0 {w4*1n}
GPH5 ph5 0 lvl 0 {w5*1n}
GPH6 ph6 0 lvl 0 {w6*1n}
GPH7 ph7 0 lvl 0 {w7*1n}
GPH8 ph8 0 lvl 0 {w8*1n}
GPH9 ph9 0 lvl 0 {w9*1n}
GPH10 ph10 0 lvl 0 {w10*1n}
GPH11 ph11 0 lvl 0 {w11*1n}
GPH12 ph12 0 lvl 0 {w12*1n}
GPH13 ph13 0 lvl 0 {w13*1n}
GPH14 ph14 0 lvl 0 {w14*1n}
GPH15 ph15 0 lvl 0 {w15*1n}

* READOUT LOAD
* One NMOS diode per output stands in for the select switch and the mirror input; the source reads its current.
VOUT0 out0 load0 0
XLOAD0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT1 out1 load1 0
XLOAD1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT2 out2 load2 0
XLOAD2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT3 out3 load3 0
XLOAD3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT4 out4 load4 0
XLOAD4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT5 out5 load5 0
XLOAD5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT6 out6 load6 0
XLOAD6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT7 out7 load7 0
XLOAD7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT8 out8 load8 0
XLOAD8 load8 load8 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT9 out9 load9 0
XLOAD9 load9 load9 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT10 out10 load10 0
XLOAD10 load10 load10 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT11 out11 load11 0
XLOAD11 load11 load11 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT12 out12 load12 0
XLOAD12 load12 load12 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT13 out13 load13 0
XLOAD13 load13 load13 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT14 out14 load14 0
XLOAD14 load14 load14 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
VOUT15 out15 load15 0
XLOAD15 load15 load15 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1

* DIGITAL INPUTS
VPD pds 0 0
RPD pds pd 50
* default code DG = 1, DH = 2
VDG0 dg0s 0 {vdd}
RDG0 dg0s dg0 50
VDG1 dg1s 0 0
RDG1 dg1s dg1 50
VDH0 dh0s 0 0
RDH0 dh0s dh0 50
VDH1 dh1s 0 {vdd}
RDH1 dh1s dh1 50

* MEASUREMENT
.control
set num_threads=1
tran 10u 2m
let out0 = i(vout0)
let out1 = i(vout1)
let out2 = i(vout2)
let out3 = i(vout3)
let out4 = i(vout4)
let out5 = i(vout5)
let out6 = i(vout6)
let out7 = i(vout7)
let out8 = i(vout8)
let out9 = i(vout9)
let out10 = i(vout10)
let out11 = i(vout11)
let out12 = i(vout12)
let out13 = i(vout13)
let out14 = i(vout14)
let out15 = i(vout15)
write array_edge.raw out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
.endc
.end
