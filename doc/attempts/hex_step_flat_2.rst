Flat difference of the hexagonal array, attempt 2
=================================================

Circuit: as in attempt 1, at the code with the narrowest surround in the table, DG = 3 and DH = 0 (g = 0.14,
h = 1.1).

Run: the deck that ``signoff sim signoff/newlume_hex.toml hex_step --corner tt_1v80_27c`` wrote on 2026-12-21, on
the extraction, run again by ngspice with the code parameters changed. The two codes between were run in the same
way: DG = 2 with DH = 0 gave 179% and DG = 3 with DH = 1 gave 224%.

Result: 160%. Column 1 of row 4 rose from 0.132 to 0.173 nA, and the cut-off columns stayed cut off.
