* PHOTODIODES, PIN LOADS AND CODE OF ABUTTED MACROS
.include ../cells/newlume.spice

* one macro with its photodiodes, pin load and frame load
* Each photocurrent is its weight times the level on node lvl, in nA per volt.
.subckt lit_newlume lvl pd clk rst_n dg0 dg1 dh0 dh1 cl hl cr hr vdd
+ params: w0=1 w1=1 w2=1 w3=1 w4=1 w5=1 w6=1 w7=1 w8=1 w9=1 w10=1 w11=1 w12=1 w13=1 w14=1 w15=1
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

* pin held at 0.9 V through 10 kOhm
RPIN iout pin 10k
VPIN pin 0 0.9

XDUT ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 iout pd clk rst_n dg0 dg1 dh0 dh1 frame cl hl cr hr vdd 0 newlume
CFRAME frame 0 20f
.ends

* code pins at the default code, shared by every macro of the line
.include default_code.spice
VDG0 dg0s 0 {vdd*cg0}
RDG0 dg0s dg0 50
VDG1 dg1s 0 {vdd*cg1}
RDG1 dg1s dg1 50
VDH0 dh0s 0 {vdd*ch0}
RDH0 dh0s dh0 50
VDH1 dh1s 0 {vdd*ch1}
RDH1 dh1s dh1 50
