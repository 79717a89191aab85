* PIXEL ARRAY
.include pixel.spice
.include cone_network.spice
.include hc_network.spice
.subckt newlume_array c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 cl hl cr hr vr vu vg vh vt vcl hold vdd vss

* pixels
XP0 c0 c0 hl out0 vr vu vt vcl hold vdd vss pixel
XP1 c1 c1 h1 out1 vr vu vt vcl hold vdd vss pixel
XP2 c2 c2 h2 out2 vr vu vt vcl hold vdd vss pixel
XP3 c3 c3 h3 out3 vr vu vt vcl hold vdd vss pixel
XP4 c4 c4 h4 out4 vr vu vt vcl hold vdd vss pixel
XP5 c5 c5 h5 out5 vr vu vt vcl hold vdd vss pixel
XP6 c6 c6 h6 out6 vr vu vt vcl hold vdd vss pixel
XP7 c7 c7 h7 out7 vr vu vt vcl hold vdd vss pixel
XP8 c8 c8 h8 out8 vr vu vt vcl hold vdd vss pixel
XP9 c9 c9 h9 out9 vr vu vt vcl hold vdd vss pixel
XP10 c10 c10 h10 out10 vr vu vt vcl hold vdd vss pixel
XP11 c11 c11 h11 out11 vr vu vt vcl hold vdd vss pixel
XP12 c12 c12 h12 out12 vr vu vt vcl hold vdd vss pixel
XP13 c13 c13 h13 out13 vr vu vt vcl hold vdd vss pixel
XP14 c14 c14 h14 out14 vr vu vt vcl hold vdd vss pixel
XP15 c15 c15 h15 out15 vr vu vt vcl hold vdd vss pixel

* networks
XCONE c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vg vss cone_network
XHC hl h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 vh vss hc_network

* row ends
* The cone link is a stretch of met1 under the resistor marker, which keeps cl a port of its own beside c0.
RCL cl c0 sky130_fd_pr__res_generic_m1 w=0.5 l=0.5  $ about 0.13 Ohm
XDCR c15 vg cr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one more cone diffusor, the seam to the next macro
XDHR h15 vh hr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one more HC diffusor
.ends
