Dark-bar recovery, attempt 2
============================

Circuit: as attempt 1, with the clamp diode widened to W=2 L=1 so that it turns on at a lower V(C).

Run: ``signoff sim signoff/newlume.toml bar --corner tt_1v80_27c --schematic`` and the step bench at ff_1v98_70c
on 2026-12-20.

Result: the peak V(C) at 2 nA was 1.10 V and the recovery 320 us at 2 nA and 750 us at 200 pA, so the size of the
clamp made no difference while its line could not sink. The clamp carried 0.73% of the conveyor current at ff 70 C.
