* NEWLUME MACRO
.include newlume_array.spice
.include bias.spice
.include readout.spice
.include ../build/scanner.spice

.subckt newlume ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 iout pd clk rst_n dg0 dg1 dh0 dh1 frame cl hl cr hr vdd vss

XARRAY ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 cl hl cr hr vr vu vg vh vt vcl hold vdd vss newlume_array
XBIAS vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd vss bias
XRO out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 iout vcas vdd vss readout
XSCAN clk rst_n pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 frame vdd vss scanner

* wire estimates
CWvr vr vss 10f   $ wire estimate
CWvu vu vss 10f
CWvg vg vss 5f
CWvh vh vss 5f
CWvt vt vss 10f
CWvcl vcl vss 10f
CWvcas vcas vss 5f
CWhold hold vss 10f
CWS0 sel0 vss 5f
CWS1 sel1 vss 5f
CWS2 sel2 vss 5f
CWS3 sel3 vss 5f
CWS4 sel4 vss 5f
CWS5 sel5 vss 5f
CWS6 sel6 vss 5f
CWS7 sel7 vss 5f
CWS8 sel8 vss 5f
CWS9 sel9 vss 5f
CWS10 sel10 vss 5f
CWS11 sel11 vss 5f
CWS12 sel12 vss 5f
CWS13 sel13 vss 5f
CWS14 sel14 vss 5f
CWS15 sel15 vss 5f
.ends
