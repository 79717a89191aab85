Dark-bar recovery, attempt 4
============================

Circuit: the pixel with its cone capacitor cut to W=4 L=5.5 (about 170 fF, about 310 fF on C in all), the mirror
at W=4 L=1.32 and the H-side pair device at W=12 L=0.55, with the clamp diode shortened from W=0.42 L=8 to W=0.42
L=6.5. L=6.5 is the strongest clamp that the clamp-share row allows: the step bench read 0.90% at ff_1v98_70c
against 1%.

Run: ``signoff sim signoff/newlume.toml bar --corner tt_1v80_27c`` and ``step --corner ff_1v98_70c`` on
2026-12-21, array and bias extracted.

Result: the recovery at 2 nA read 185.5 us against 187.8 us with the L=8 clamp, and the peak V(C) of pixel 8
0.821 V against 0.828 V. The stronger clamp was not kept. With the L=8 clamp the bar bench read 187.8, 209.5 and
151.8 us at 2 nA and 771, 750 and 649 us at 200 pA (tt, ss, ff).

Analysis: with about 310 fF on C the charge that a clamp held under 1% of x must let go (C swings at least
ln(170) = 5.1 UT before the clamp takes the 1.7x that the feedback of a dark pixel pushes in) is about 41 fC.
After the bar a dark pixel discharges at I - beta y, about a third of its photocurrent, so the floor is about
60 us at 2 nA and about 600 us at 200 pA. The 2 nA half of the row is no longer out of reach by that argument,
but the measured recovery is three times the floor, set by the loop's slow cone pole rather than by the clamp,
and the 200 pA half stays out of reach while the loop and clamp-share rows hold.
