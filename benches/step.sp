* loop stability: 20% uniform light step at 2 nA, and the loop gain of one pixel at 133 pA
* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include harness.spice

* STIMULUS
VLVL lvl 0 PWL(0 2 1m 2 1.001m 2.4)

* DIGITAL INPUTS
VPD pds 0 0
RPD pds pd 50
VRST rsts 0 PWL(0 0 5u 0 5.005u {vdd})
RRST rsts rst_n 50
VCLK clks 0 0
RCLK clks clk 50

* LOOP-GAIN PIXEL
* The feedback output fb is shorted to c at DC by LBRK and grounded at AC through CBRK, where VRET reads the returned current.
XBIASL vrl vul vgl vhl vtl vcll vcasl holdl 0 dg0 dg1 dh0 dh1 vdd 0 bias
XLOOP cl fbl hl outl vrl vul vtl vcll holdl vdd 0 pixel
XPDL 0 cl sky130_fd_pr__photodiode area=400 perim=80
IPHL cl 0 DC 133p AC 0
IINJ 0 cl DC 0 AC 1
LBRK fbl cl 1e9
CBRK fbl fbr 1
VRET fbr 0 0
* The loop pixel's output goes into a readout of its own, unselected, as in the macro. Its other inputs carry
* bench currents at the level of a pixel's output.
XROL outl inl1 inl2 inl3 inl4 inl5 inl6 inl7 inl8 inl9 inl10 inl11 inl12 inl13 inl14 inl15
+ sell sell sell sell sell sell sell sell sell sell sell sell sell sell sell sell ioutl vcasl vdd 0 readout
VSELL sells 0 0
RSELL sells sell 50
RPINL ioutl pinl 10k
VPINL pinl 0 0.9
IINL1 vdd inl1 0.5n
IINL2 vdd inl2 0.5n
IINL3 vdd inl3 0.5n
IINL4 vdd inl4 0.5n
IINL5 vdd inl5 0.5n
IINL6 vdd inl6 0.5n
IINL7 vdd inl7 0.5n
IINL8 vdd inl8 0.5n
IINL9 vdd inl9 0.5n
IINL10 vdd inl10 0.5n
IINL11 vdd inl11 0.5n
IINL12 vdd inl12 0.5n
IINL13 vdd inl13 0.5n
IINL14 vdd inl14 0.5n
IINL15 vdd inl15 0.5n
CWL hl 0 1f

* MEASUREMENT
.control
set num_threads=1
save v(ph8) i(vret) @m.xloop.xcl.msky130_fd_pr__nfet_01v8[id] @m.xloop.xcv.msky130_fd_pr__nfet_01v8[id]
ac dec 20 1 10meg
let loop = -i(vret)
* node time constants of the loop pixel from its operating point, gate capacitance over node conductance
let cm = @m.xloop.xmi.msky130_fd_pr__pfet_01v8[cgg] + @m.xloop.xmc1.msky130_fd_pr__pfet_01v8[cgg] + @m.xloop.xmc2.msky130_fd_pr__pfet_01v8[cgg]
let gm = @m.xloop.xmi.msky130_fd_pr__pfet_01v8[gm]
let ch = @m.xloop.xph.msky130_fd_pr__pfet_01v8[cgg] - @m.xloop.xlk.msky130_fd_pr__nfet_01v8[cgs]
let gh = @m.xloop.xlk.msky130_fd_pr__nfet_01v8[gm] + @m.xloop.xlk.msky130_fd_pr__nfet_01v8[gmbs] + @m.xloop.xlk.msky130_fd_pr__nfet_01v8[gds]
let tau_m_op_us = 1e6 * cm / gm
let tau_h_op_us = 1e6 * ch / gh
echo "tau_m_op_us = $&tau_m_op_us"
echo "tau_h_op_us = $&tau_h_op_us"
let tau_h_over_m = tau_h_op_us / tau_m_op_us
echo "tau_h_over_m = $&tau_h_over_m"
* The pole fit divides the cone pole by tau_M, so tau_M goes into the raw file at the sweep's length.
let tau_m_op_us = tau_m_op_us + 0 * real(loop)
write loop.raw loop tau_m_op_us
* The break is closed for the transient, where the loop pixel takes no part.
alter lbrk 1e-9
alter cbrk 1e-18
tran 2u 2m
meas tran clamp_a avg @m.xloop.xcl.msky130_fd_pr__nfet_01v8[id] from=1.5m to=2m
meas tran conveyor_a avg @m.xloop.xcv.msky130_fd_pr__nfet_01v8[id] from=1.5m to=2m
let clamp_share_pct = 100 * abs(clamp_a / conveyor_a)
echo "clamp_share_pct = $&clamp_share_pct"
let vc8 = v(ph8)
write step.raw vc8
.endc
.end
