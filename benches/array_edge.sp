* edge ratio of the drawn array, 2:1 step at 2 nA mean
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
* The bias and the readout are not cells of this configuration, so their schematics stay in the deck as part of
* the fixture, like the photodiodes. They are signed off in their own configurations and with the macro.
.include ../cells/newlume_array.spice
.include ../cells/bias.spice
XARRAY ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 open_cl open_hl open_cr open_hr vr vu vg vh vt vcl hold vdd 0 newlume_array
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
* The readout loads every output as in the macro, with every select low so that each pixel drives the dump
* line. A zero-volt source in each output reads its current.
.include ../cells/readout.spice
VOUT0 out0 load0 0
VOUT1 out1 load1 0
VOUT2 out2 load2 0
VOUT3 out3 load3 0
VOUT4 out4 load4 0
VOUT5 out5 load5 0
VOUT6 out6 load6 0
VOUT7 out7 load7 0
VOUT8 out8 load8 0
VOUT9 out9 load9 0
VOUT10 out10 load10 0
VOUT11 out11 load11 0
VOUT12 out12 load12 0
VOUT13 out13 load13 0
VOUT14 out14 load14 0
VOUT15 out15 load15 0
XRO load0 load1 load2 load3 load4 load5 load6 load7 load8 load9 load10 load11 load12 load13 load14 load15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 iout vcas vdd 0 readout
RPIN iout pin 10k
VPIN pin 0 0.9
VSEL0 sel0s 0 0
RSEL0 sel0s sel0 50
VSEL1 sel1s 0 0
RSEL1 sel1s sel1 50
VSEL2 sel2s 0 0
RSEL2 sel2s sel2 50
VSEL3 sel3s 0 0
RSEL3 sel3s sel3 50
VSEL4 sel4s 0 0
RSEL4 sel4s sel4 50
VSEL5 sel5s 0 0
RSEL5 sel5s sel5 50
VSEL6 sel6s 0 0
RSEL6 sel6s sel6 50
VSEL7 sel7s 0 0
RSEL7 sel7s sel7 50
VSEL8 sel8s 0 0
RSEL8 sel8s sel8 50
VSEL9 sel9s 0 0
RSEL9 sel9s sel9 50
VSEL10 sel10s 0 0
RSEL10 sel10s sel10 50
VSEL11 sel11s 0 0
RSEL11 sel11s sel11 50
VSEL12 sel12s 0 0
RSEL12 sel12s sel12 50
VSEL13 sel13s 0 0
RSEL13 sel13s sel13 50
VSEL14 sel14s 0 0
RSEL14 sel14s sel14 50
VSEL15 sel15s 0 0
RSEL15 sel15s sel15 50

* DIGITAL INPUTS
VPD pds 0 0
RPD pds pd 50
* default code
.include default_code.spice
VDG0 dg0s 0 {vdd*cg0}
RDG0 dg0s dg0 50
VDG1 dg1s 0 {vdd*cg1}
RDG1 dg1s dg1 50
VDH0 dh0s 0 {vdd*ch0}
RDH0 dh0s dh0 50
VDH1 dh1s 0 {vdd*ch1}
RDH1 dh1s dh1 50

* MEASUREMENT
.control
set num_threads=1
tran 10u 2m
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let out{$k} = i(vout{$k})
end
write array_edge.raw out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
.endc
.end
