Edge ratio at DG = 3 and DH = 0, attempt 2
===========================================

Circuit: the H-side device of the output pair at W=16 L=1, drawn in the array and extracted. The tail current is
twice the first cut's.

Run: ``signoff sim signoff/newlume.toml extreme_edge --corner tt_1v80_27c`` on 2026-12-20, with the layout script
following the size.

Result: 1.285 at DG = 3 with DH = 0 and 1.526 at DG = 0 with DH = 3. The edge bench at ss read 1.412.
