* CONE PIXEL
.subckt pixel c fb h out vr vu vt vcl hold vdd vss

* cone conveyor and HC leak
XCV h vr c vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 um2, 1.2 mV offset moves V(C) by 5% of UT
XLK m vu h vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the conveyor so that VU - VR sets V(H) - V(C)

* feedback mirror, beta = 2
* The copies drain into fb, which the array joins to c, so that the step bench can open the loop at the cone node.
XMI m m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.32 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5.3 um2 rather than the 4.3 um2 floor, so that tau_H stays under 0.65 tau_M at ss, and wide and short for weak inversion
XMC1 fb m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 fb m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.32 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two unit copies give beta = 2 with independent draws

* output pair and tail
XTL tail vt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 um2, Iu spread 2.5%
XPC1 out c pc1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four in series make one W=0.42 L=80 device, since the kit's models stop at L=20
XPC2 pc1 c pc2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC3 pc2 c pc3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC4 pc3 c tail vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 34 um2 on C, S_H/S_C near 4200 against the offset of V(H) above V(C)
XPH vss h tail vdd sky130_fd_pr__pfet_01v8 W=12 L=0.55 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 6.6 um2 matching floor so H stays fast, shortened rather than narrowed to raise the balance K

* clamp
XCL c c vcl vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ diode to the VCL line, narrow and long so it leaks under 1% of x in range

* cone capacitance
XCAP c vdd c vss sky130_fd_pr__nfet_01v8 W=4 L=5.2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 160 fF, which holds the cone pole under 220 us at ff and the wake-up under 500 us over mismatch, gate on VDD so the channel stays inverted and the capacitance does not follow V(C)

* hold
* The hold line ties C to the clamp level, which the bias grounds in power-down, so a lit photodiode is never
* left forward-biased and C starts near its range when the hold is released.
XHD c hold vcl vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, so its leakage is under 1% of x at 15 pA
.ends
