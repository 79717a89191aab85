Flat difference of the hexagonal array, attempt 3
=================================================

Analysis: the line's node-equation model with the parameters of the CI run of revision a324cbe at tt, a 0.4 to
4 nA step between pixels 7 and 8. The dim side reads 0.154 nA at 2.5 pitches from the step, 0.196 nA at 3.5 and
0.207 nA at 4.5, against 0.210 to 0.214 nA far out on the bright side. The flat difference falls under 15% only
from about 3.5 pitches, which is why the line's flat bench reads pixels 3 and 4 pitches from its step.

On the hexagonal lattice the same g and h give a surround about 1.22 times wider, so the dim side needs about 4.3
pitches. In an 8 by 8 array with the step through the middle, no pixel off the border lies more than 2.75 pitches
from the step, and half of the flat pixels lie 2.25 pitches from it. The code table holds no surround narrow
enough (attempt 2), so the row is out of reach for an array of this size at any code of the table. Pixels 4.3
pitches from the step and off the border need an array of about 12 columns.
