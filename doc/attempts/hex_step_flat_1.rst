Flat difference of the hexagonal array, attempt 1
=================================================

Circuit: the 8 by 8 hexagonal array as drawn and extracted, driven by the drawn bias at the default code (DG = 2,
DH = 2), every output loaded by a line readout with its selects low.

Run: ``signoff sim signoff/newlume_hex.toml hex_step --corner tt_1v80_27c`` on 2026-12-21.

Result: 557% against 15%. The step runs between columns 3 and 4. The two dim-side columns next to it are cut off
(2 pA), and the flat pixels of column 1 read 0.034 to 0.169 nA against 0.213 to 0.244 nA in column 6. The worst
pixels are those of the odd rows, whose column 1 sits 2.25 pitches from the step.
