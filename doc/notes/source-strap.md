# Source straps of the drawn core

Each input device is four 18-finger segments in the row A B B A B A A B,
which is common-centroid and its own mirror image with the halves swapped.
The source rail of each segment takes the lower 2.85 um of the fingers
(seven Via1 a strip), and Metal3, Metal4 and Metal5 cover the whole rail.
The P pad on Metal5 reaches down under the sp band and the N pad up under
the sn band, each with four rows of TopVia1 (44 cuts a segment). The two
TopMetal1 bands lie on either side of the rails' centre line, so the pads
of both halves overlap the other band by the same 0.6 um.

Each band lands through 36 TopVia2 cuts on an 18 um TopMetal2 strap that
runs down to its pin at the bottom edge: sp on a TopMetal1 pad below its
band, xc + 2 to xc + 20, and sn on a pad above its band, xc - 20 to
xc - 2. The sn strap crosses the sp band, so it is longer. Magic extracts
no inductance, so these figures must be added to the source coil at the
top level.

## Estimate

Inductance is the partial self-inductance of each piece, as a flat bar

    L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l]   nH, l, w, t in mm

and between two collinear pieces of the band the filament mutual inductance

    M = 0.1 [(a + b + g) ln(a + b + g) - (a + g) ln(a + g) - (b + g) ln(b + g) + g ln g]   nH

with a and b their lengths and g the gap. The band is cut at the segments,
each section carrying the quarter of the current of every segment beyond
it, and is drained evenly over the strap's width. The band and strap are
summed by their energy (L = sum of f_i f_j M_ij over the sections, f the
signed share of the current). The band is taken as 3.8 um wide and 2 um
thick (TopMetal1), the strap as 18 um wide and 3 um thick (TopMetal2),
from the band's centre line to the pin.

Resistance uses the kit's values in Magic's extraction table (9 ohm a cut
for Via1 to Via4, 2.2 for TopVia1, 1.1 for TopVia2, 0.018 ohm/sq on
TopMetal1, 0.011 on TopMetal2), with the cuts counted in
build/gds/core.gds after `make layout`.

| part | sp | sn |
|---|---|---|
| band | 2.4 pH | 2.5 pH |
| strap | 1.1 pH | 2.7 pH |
| inductance | 3.6 pH | 5.2 pH |
| via stacks of four segments (Via1 70, Via2 to Via4 114, TopVia1 44 each) | 0.104 ohm | 0.104 ohm |
| band | 0.021 ohm | 0.021 ohm |
| TopVia2 landing and strap | 0.033 ohm | 0.035 ohm |
| resistance | 0.157 ohm | 0.159 ohm |

The first draw had 5.3 and 6.8 pH (with its band drained at one point) and
0.27 and 0.32 ohm. The 0.12 ohm that we aimed for is not reached: two
thirds of the resistance is in the via stacks, which the rail of one
segment limits.

For the top level, each source coil is reduced by its strap and gets the
strap in series: 3.6 pH and 0.16 ohm for sp, 5.2 pH and 0.16 ohm for sn.
