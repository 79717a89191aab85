* HEXAGONAL ARRAY, BIAS, READOUTS AND PHOTODIODES
* Written by tools/hex_benches.py; edit that script rather than this file.
.include ../cells/newlume_hex.spice
.include ../cells/bias.spice
.include ../cells/readout.spice

* array and bias
XARRAY vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26
+ c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53
+ c54 c55 c56 c57 c58 c59 c60 c61 c62 c63 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12
+ out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30
+ out31 out32 out33 out34 out35 out36 out37 out38 out39 out40 out41 out42 out43 out44 out45 out46 out47 out48
+ out49 out50 out51 out52 out53 out54 out55 out56 out57 out58 out59 out60 out61 out62 out63 vr vu vg vh vt vcl
+ hold newlume_hex
XBIAS vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd 0 bias

* readouts
* Four line readouts load the 64 outputs as in the macro, every select low so that each pixel drives its
* readout's dump line. Each pin is held at 0.9 V through 10 kOhm.
XRO0 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 off off off off off
+ off off off off off off off off off off off iout0 vcas vdd 0 readout
RPIN0 iout0 pin 10k
XRO1 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31 off off
+ off off off off off off off off off off off off off off iout1 vcas vdd 0 readout
RPIN1 iout1 pin 10k
XRO2 out32 out33 out34 out35 out36 out37 out38 out39 out40 out41 out42 out43 out44 out45 out46 out47 off off
+ off off off off off off off off off off off off off off iout2 vcas vdd 0 readout
RPIN2 iout2 pin 10k
XRO3 out48 out49 out50 out51 out52 out53 out54 out55 out56 out57 out58 out59 out60 out61 out62 out63 off off
+ off off off off off off off off off off off off off off iout3 vcas vdd 0 readout
RPIN3 iout3 pin 10k
VPIN pin 0 0.9
VSEL offs 0 0
RSEL offs off 50

* photodiodes
* The photocurrent of pixel k in nA is the voltage on node w{k}, which each bench drives.
XPD0 0 c0 sky130_fd_pr__photodiode area=400 perim=80
XPD1 0 c1 sky130_fd_pr__photodiode area=400 perim=80
XPD2 0 c2 sky130_fd_pr__photodiode area=400 perim=80
XPD3 0 c3 sky130_fd_pr__photodiode area=400 perim=80
XPD4 0 c4 sky130_fd_pr__photodiode area=400 perim=80
XPD5 0 c5 sky130_fd_pr__photodiode area=400 perim=80
XPD6 0 c6 sky130_fd_pr__photodiode area=400 perim=80
XPD7 0 c7 sky130_fd_pr__photodiode area=400 perim=80
XPD8 0 c8 sky130_fd_pr__photodiode area=400 perim=80
XPD9 0 c9 sky130_fd_pr__photodiode area=400 perim=80
XPD10 0 c10 sky130_fd_pr__photodiode area=400 perim=80
XPD11 0 c11 sky130_fd_pr__photodiode area=400 perim=80
XPD12 0 c12 sky130_fd_pr__photodiode area=400 perim=80
XPD13 0 c13 sky130_fd_pr__photodiode area=400 perim=80
XPD14 0 c14 sky130_fd_pr__photodiode area=400 perim=80
XPD15 0 c15 sky130_fd_pr__photodiode area=400 perim=80
XPD16 0 c16 sky130_fd_pr__photodiode area=400 perim=80
XPD17 0 c17 sky130_fd_pr__photodiode area=400 perim=80
XPD18 0 c18 sky130_fd_pr__photodiode area=400 perim=80
XPD19 0 c19 sky130_fd_pr__photodiode area=400 perim=80
XPD20 0 c20 sky130_fd_pr__photodiode area=400 perim=80
XPD21 0 c21 sky130_fd_pr__photodiode area=400 perim=80
XPD22 0 c22 sky130_fd_pr__photodiode area=400 perim=80
XPD23 0 c23 sky130_fd_pr__photodiode area=400 perim=80
XPD24 0 c24 sky130_fd_pr__photodiode area=400 perim=80
XPD25 0 c25 sky130_fd_pr__photodiode area=400 perim=80
XPD26 0 c26 sky130_fd_pr__photodiode area=400 perim=80
XPD27 0 c27 sky130_fd_pr__photodiode area=400 perim=80
XPD28 0 c28 sky130_fd_pr__photodiode area=400 perim=80
XPD29 0 c29 sky130_fd_pr__photodiode area=400 perim=80
XPD30 0 c30 sky130_fd_pr__photodiode area=400 perim=80
XPD31 0 c31 sky130_fd_pr__photodiode area=400 perim=80
XPD32 0 c32 sky130_fd_pr__photodiode area=400 perim=80
XPD33 0 c33 sky130_fd_pr__photodiode area=400 perim=80
XPD34 0 c34 sky130_fd_pr__photodiode area=400 perim=80
XPD35 0 c35 sky130_fd_pr__photodiode area=400 perim=80
XPD36 0 c36 sky130_fd_pr__photodiode area=400 perim=80
XPD37 0 c37 sky130_fd_pr__photodiode area=400 perim=80
XPD38 0 c38 sky130_fd_pr__photodiode area=400 perim=80
XPD39 0 c39 sky130_fd_pr__photodiode area=400 perim=80
XPD40 0 c40 sky130_fd_pr__photodiode area=400 perim=80
XPD41 0 c41 sky130_fd_pr__photodiode area=400 perim=80
XPD42 0 c42 sky130_fd_pr__photodiode area=400 perim=80
XPD43 0 c43 sky130_fd_pr__photodiode area=400 perim=80
XPD44 0 c44 sky130_fd_pr__photodiode area=400 perim=80
XPD45 0 c45 sky130_fd_pr__photodiode area=400 perim=80
XPD46 0 c46 sky130_fd_pr__photodiode area=400 perim=80
XPD47 0 c47 sky130_fd_pr__photodiode area=400 perim=80
XPD48 0 c48 sky130_fd_pr__photodiode area=400 perim=80
XPD49 0 c49 sky130_fd_pr__photodiode area=400 perim=80
XPD50 0 c50 sky130_fd_pr__photodiode area=400 perim=80
XPD51 0 c51 sky130_fd_pr__photodiode area=400 perim=80
XPD52 0 c52 sky130_fd_pr__photodiode area=400 perim=80
XPD53 0 c53 sky130_fd_pr__photodiode area=400 perim=80
XPD54 0 c54 sky130_fd_pr__photodiode area=400 perim=80
XPD55 0 c55 sky130_fd_pr__photodiode area=400 perim=80
XPD56 0 c56 sky130_fd_pr__photodiode area=400 perim=80
XPD57 0 c57 sky130_fd_pr__photodiode area=400 perim=80
XPD58 0 c58 sky130_fd_pr__photodiode area=400 perim=80
XPD59 0 c59 sky130_fd_pr__photodiode area=400 perim=80
XPD60 0 c60 sky130_fd_pr__photodiode area=400 perim=80
XPD61 0 c61 sky130_fd_pr__photodiode area=400 perim=80
XPD62 0 c62 sky130_fd_pr__photodiode area=400 perim=80
XPD63 0 c63 sky130_fd_pr__photodiode area=400 perim=80
GPH0 c0 0 w0 0 1n
GPH1 c1 0 w1 0 1n
GPH2 c2 0 w2 0 1n
GPH3 c3 0 w3 0 1n
GPH4 c4 0 w4 0 1n
GPH5 c5 0 w5 0 1n
GPH6 c6 0 w6 0 1n
GPH7 c7 0 w7 0 1n
GPH8 c8 0 w8 0 1n
GPH9 c9 0 w9 0 1n
GPH10 c10 0 w10 0 1n
GPH11 c11 0 w11 0 1n
GPH12 c12 0 w12 0 1n
GPH13 c13 0 w13 0 1n
GPH14 c14 0 w14 0 1n
GPH15 c15 0 w15 0 1n
GPH16 c16 0 w16 0 1n
GPH17 c17 0 w17 0 1n
GPH18 c18 0 w18 0 1n
GPH19 c19 0 w19 0 1n
GPH20 c20 0 w20 0 1n
GPH21 c21 0 w21 0 1n
GPH22 c22 0 w22 0 1n
GPH23 c23 0 w23 0 1n
GPH24 c24 0 w24 0 1n
GPH25 c25 0 w25 0 1n
GPH26 c26 0 w26 0 1n
GPH27 c27 0 w27 0 1n
GPH28 c28 0 w28 0 1n
GPH29 c29 0 w29 0 1n
GPH30 c30 0 w30 0 1n
GPH31 c31 0 w31 0 1n
GPH32 c32 0 w32 0 1n
GPH33 c33 0 w33 0 1n
GPH34 c34 0 w34 0 1n
GPH35 c35 0 w35 0 1n
GPH36 c36 0 w36 0 1n
GPH37 c37 0 w37 0 1n
GPH38 c38 0 w38 0 1n
GPH39 c39 0 w39 0 1n
GPH40 c40 0 w40 0 1n
GPH41 c41 0 w41 0 1n
GPH42 c42 0 w42 0 1n
GPH43 c43 0 w43 0 1n
GPH44 c44 0 w44 0 1n
GPH45 c45 0 w45 0 1n
GPH46 c46 0 w46 0 1n
GPH47 c47 0 w47 0 1n
GPH48 c48 0 w48 0 1n
GPH49 c49 0 w49 0 1n
GPH50 c50 0 w50 0 1n
GPH51 c51 0 w51 0 1n
GPH52 c52 0 w52 0 1n
GPH53 c53 0 w53 0 1n
GPH54 c54 0 w54 0 1n
GPH55 c55 0 w55 0 1n
GPH56 c56 0 w56 0 1n
GPH57 c57 0 w57 0 1n
GPH58 c58 0 w58 0 1n
GPH59 c59 0 w59 0 1n
GPH60 c60 0 w60 0 1n
GPH61 c61 0 w61 0 1n
GPH62 c62 0 w62 0 1n
GPH63 c63 0 w63 0 1n

* code pins at the default code
.include default_code.spice
VDG0 dg0s 0 {vdd*cg0}
RDG0 dg0s dg0 50
VDG1 dg1s 0 {vdd*cg1}
RDG1 dg1s dg1 50
VDH0 dh0s 0 {vdd*ch0}
RDH0 dh0s dh0 50
VDH1 dh1s 0 {vdd*ch1}
RDH1 dh1s dh1 50
