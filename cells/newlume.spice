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
* Routes between the blocks in the drawn macro: its extraction less what the blocks' own extractions hold on each
* net (tools/route_caps.py on signoff extract of revision be696e0). The macro configuration simulates the routes themselves.
CWvr vr vss 26.6f
CWvu vu vss 17.8f
CWvg vg vss 13.8f
CWvh vh vss 15.1f
CWvt vt vss 12.9f
CWvcl vcl vss 21.0f
CWvcas vcas vss 6.6f
CWhold hold vss 24.9f
CWS0 sel0 vss 45.8f
CWS1 sel1 vss 42.8f
CWS2 sel2 vss 40.0f
CWS3 sel3 vss 38.1f
CWS4 sel4 vss 36.2f
CWS5 sel5 vss 33.4f
CWS6 sel6 vss 31.1f
CWS7 sel7 vss 28.6f
CWS8 sel8 vss 27.0f
CWS9 sel9 vss 25.1f
CWS10 sel10 vss 22.5f
CWS11 sel11 vss 20.6f
CWS12 sel12 vss 19.9f
CWS13 sel13 vss 20.6f
CWS14 sel14 vss 22.0f
CWS15 sel15 vss 19.8f
.ends
