.subckt bias vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd vss

* BETA MULTIPLIER
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror of the reference, long for low output conductance
XMP2 nb1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide so the pair stays in weak inversion
XMN2a pbias nb1 nr vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ K = 4 unit copies of MN1
XMN2b pbias nb1 nr vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2c pbias nb1 nr vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2d pbias nb1 nr vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR1 nr nr1 vss sky130_fd_pr__res_high_po w=0.35 l=57  $ sets Iref near 200 nA
XR2 nr1 nr2 vss sky130_fd_pr__res_high_po w=0.35 l=57
XR3 nr2 nr3 vss sky130_fd_pr__res_high_po w=0.35 l=57
XR4 nr3 vss vss sky130_fd_pr__res_high_po w=0.35 l=57

* START-UP
XMSU1 su1 pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stack of eight limits the detector to tens of nA
XMSU2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU3 su3 vss su2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU4 su4 vss su3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU5 su5 vss su4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU6 su6 vss su5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU7 su7 vss su6 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU8 st vss su7 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD1 st nb1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of MN1, overpowers the stack once the loop runs
XMSD2 st pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMST1 pbias st sinj vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ injector, microamperes while the loop is off
XMST2 sinj pdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the injector in power-down

* POWER-DOWN
XMPI1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long channel for low leakage
XMPI2 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 nb1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 pa pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 pb pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC5 vt pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC6 vr pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC7 vu pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC8 vg pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC9 vh pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC10 vcas pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CODE INVERTERS AND DH DECODER
XMIDG0P dg0b dg0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIDG0N dg0b dg0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIDG1P dg1b dg1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIDG1N dg1b dg1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIDH0P dh0b dh0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIDH0N dh0b dh0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIDH1P dh1b dh1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIDH1N dh1b dh1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0A hsel0 dh1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD0B hsel0 dh0b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD0C hsel0 dh1b hn0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD0D hn0 dh0b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1A hsel1 dh1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1B hsel1 dh0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1C hsel1 dh1b hn1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1D hn1 dh0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2A hsel2 dh1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2B hsel2 dh0b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2C hsel2 dh1 hn2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2D hn2 dh0b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3A hsel3 dh1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3B hsel3 dh0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3C hsel3 dh1 hn3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3D hn3 dh0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LEVEL V0 AND CONE REPLICAS
XMNA pa nb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ about 33 nA for eight units, so pa settles within microseconds under the load of 40 legs
XMPA0 pa pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit leg, 4.3 nA
XMPA1 pa pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA2 pa pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA3 pa pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA4 pa pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA5 pa pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA6 pa pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA7 pa pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR0 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR1 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR2 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR3 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR4 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR5 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR6 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR7 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR8 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMPR9 vr pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMRR0 vr vr v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16  $ conveyor copies at Ia each, 128 of them so VR holds still while the cone nodes settle
XMRR1 vr vr v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMRR2 vr vr v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMRR3 vr vr v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMRR4 vr vr v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMRR5 vr vr v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMRR6 vr vr v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMRR7 vr vr v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
* The g legs are 16% longer than their width asks for. With 40 mV across it the diffusor in the kit's model
* carries about 16% more than the ratio of the two saturated replicas, because its source slope is not kT/q.
XMPG0a ag0 pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=16.6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ g = 0.02, always on; two in series, each longer than a single leg because the pair carries more than half
XMPG0b vg pa ag0 vdd sky130_fd_pr__pfet_01v8 W=1 L=16.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG1 ag1 pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=14.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ adds 0.04 with DG0
XMSG1 vg dg0b ag1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG2 ag2 pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=14.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ adds 0.08 with DG1, as two legs
XMPG3 ag2 pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=14.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG2 vg dg1b ag2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRG0 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ diffusor copy, g Ia each
XMRG1 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG2 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG3 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG4 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG5 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG6 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG7 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG8 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG9 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG10 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG11 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG12 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG13 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG14 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRG15 vg vg v0 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMV0 v0 v0 vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=40  $ near 0.3 V, about 3.4 nA in each W=24 diode as in the first cut
XMPV0 v0 pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10  $ bleed of ten unit legs, lowers the impedance of V0 that VR and VG share

* CLAMP LEVEL
* A conveyor copy that carries 1/64 of a unit leg sits where a cone node of a pixel at about 200 pA would sit.
* Eight such followers set the reference vclr, and a buffer drives VCL to it. The buffer charges the held cone
* nodes and takes up the channel charge of the 16 hold devices at HOLD release, from which a single follower
* at 67 pA took over 100 us to recover.
XMPL0 cld pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit leg
XMLD cld cld vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLS vclr cld vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ 1/64 of the unit leg for each follower
XMFL0 vdd vr vclr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ conveyor copies
XMFL1 vdd vr vclr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFL2 vdd vr vclr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFL3 vdd vr vclr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFL4 vdd vr vclr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFL5 vdd vr vclr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFL6 vdd vr vclr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFL7 vdd vr vclr vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVL vclr vclr vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ the first cut's clamp sink, kept for its share of the level
* buffer
XMOT ot pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice MP1, 2 Iref for the tail
XMOA oa vclr ot vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOB vcl vcl ot vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOM1 oa oa vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOM2 vcl oa vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC11 vcl pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the held cone nodes in power-down

* LEVEL V1 AND HORIZONTAL-CELL REPLICAS
XMNB pb nb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ about 40 nA
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPV v1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ bleed, keeps V1 steady over the DH codes
XMV1 v1 v1 vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=4  $ sets V1 about 0.09 V above V0, so V(H) - V(C) of the dim edge pixel keeps 4 UT over mismatch
XMPU vu pb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRU0 vu vu v1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ leak copy, 2.7 nA each
XMRU1 vu vu v1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMPH0 ah0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=11.15 L=8 ad=3.2335 as=3.2335 pd=22.88 ps=22.88  $ h = 1.1
XMSH0 vh hsel0 ah0 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPH1 ah1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=12.15 L=8 ad=3.5235 as=3.5235 pd=24.88 ps=24.88  $ h = 1.2
XMSH1 vh hsel1 ah1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPH2 ah2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=13.15 L=8 ad=3.8135 as=3.8135 pd=26.88 ps=26.88  $ h = 1.3
XMSH2 vh hsel2 ah2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPH3 ah3 pb vdd vdd sky130_fd_pr__pfet_01v8 W=14.15 L=8 ad=4.1035 as=4.1035 pd=28.88 ps=28.88  $ h = 1.4
XMSH3 vh hsel3 ah3 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRH0 vh vh v1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ HC diffusor copy
XMRH1 vh vh v1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* WAKE PULSE
* For about 30 us after PD release (39 us at ss) the pa and pb legs are boosted and VG is tied to VR, so every
* line is slewed past its level and then settles from above on its own replicas.
XMWU wcap pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWD wcap nb1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 7 nA
XMWC vss wcap vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2, inverted down to the threshold
XMWIP wb wcap vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits the crowbar current of the slow input
XMWIN wb wcap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWP wake wb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWN wake wb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBA pa nb1 ba vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 150 nA, enough to charge VG through the tie at ss
XMBAS ba wake vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBB pb nb1 bb vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 50 nA, a larger boost overshoots VU
XMBBS bb wake vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRE vr wake vg vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD TIMER
* The cone nodes stay tied to VCL until a leg of Iref has discharged a MOS capacitor, precharged in
* power-down, past an inverter's threshold, 48 to 81 us after PD release over the corners.
XMTU tcap pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD tcap nb1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 8 nA
XMTC vss tcap vss vss sky130_fd_pr__nfet_01v8 W=6 L=8 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 48 um2, inverted down to the threshold
XMIP tb tcap vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits the crowbar current of the slow input
XMIN tb tcap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP hold tb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN hold tb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE BIAS
* VCAS is a copy of the readout cascode stacked on a wide diode, so the mirror under the cascode keeps its
* saturation margin over 50 pA to 1 nA at every corner.
XMPK1 kc pa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series make W=1 L=40, about 1 nA off the unit leg
XMPK2 vcas pa kc vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKC vcas vcas scas vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same W and L as the readout cascode
XMKB scas scas vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6  $ wide, low V(GS): the mirror under the cascode sits 4 UT into saturation at 1 nA

* TAIL BIAS
XMNT vt nb1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=3.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32  $ 290 nA, 9 nA for each tail copy; a pixel's own tail at its lower V(SD) carries 4.5 to 9.5 nA (ss to ff)
XMTT0 vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  $ pixel tail copies, 9 nA each
XMTT1 vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XMTT2 vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XMTT3 vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
.ends
