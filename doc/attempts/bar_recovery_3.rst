Dark-bar recovery, attempt 3
============================

Circuit: the clamp line made able to sink, with a diode from VCL to VSS beside the follower. With a W=24 L=1 diode
the clamps carried 4.7% of the conveyor current at ff 70 C, with W=6 L=1 2.1%, with W=3 L=1 1.3%, and with W=1 L=1,
which is built, 0.76%.

Run: ``signoff sim signoff/newlume.toml bar --corner tt_1v80_27c`` and ``step --corner ff_1v98_70c`` on 2026-12-20.

Result: with W=24 L=1 the peak V(C) at 2 nA fell to 0.73 V and the recovery to 199 us at 2 nA and 749 us at 200 pA.
As built (W=1 L=1) the peak is 0.82 V and the recovery 238 us and 763 us.

Analysis: the loop row needs about 560 fF on C. After the bar a dark pixel discharges at I - beta y, about a third of
its photocurrent. A clamp that carries 1% of x in normal operation has to let C swing by ln(170) = 5.1 UT even if it
is source-driven before it takes the 1.7x that the feedback pushes in, so at least 75 fC must be discharged, about
110 us at 2 nA and ten times that at 200 pA. The row is out of reach while the loop and clamp-share rows hold.
