Edge ratio at DG = 3 and DH = 0, attempt 3
===========================================

Circuit: the H-side device of the output pair at W=20 L=1, drawn in the array and extracted. The tail current is
twice the first cut's.

Run: ``signoff sim signoff/newlume.toml extreme_edge --corner tt_1v80_27c`` on 2026-12-20, with the layout script
following the size.

Result: 1.288 at DG = 3 with DH = 0 and 1.533 at DG = 0 with DH = 3. The outputs fell to 0.19 to 0.27 nA at ss.

Analysis: the pair already runs in its exponential region (outputs near 6% of Iu), so a larger balance adds only its
last few percent, and the edge ratio is the network's own contrast at g = 0.2 and h = 0.7 raised to the PMOS slope
factor. Reaching 1.3 at this code needs another code table or a steeper output law, which means a new code table.
