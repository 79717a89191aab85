Dark-bar recovery, attempt 1
============================

Circuit: the pixel with 330 fF on C and its clamp diode (W=0.42 L=8) from C to VCL, where VCL is the conveyor
follower of the bias with its 67 pA sink and nothing else to sink the clamp currents.

Run: ``signoff sim signoff/newlume.toml bar --corner tt_1v80_27c`` on 2026-12-20, array extracted.

Result: V(C) of pixel 8 peaked at 1.08 V in the 2 nA bar and at 0.49 V in the 200 pA bar. Recovery to 5% took
332 us at 2 nA and 763 us at 200 pA against 100 us. The clamps returned their current into a line that could not
sink it, so VCL rose with them and C was not held.
