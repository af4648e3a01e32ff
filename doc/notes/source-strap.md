# Source straps of the drawn core

Each input device is four 18-finger segments in the row A B B A B A A B,
which is common-centroid and its own mirror image with the halves swapped,
so the segments sit at mirror-image distances from the two straps. The
sources of each segment go up through Via1 to Via4 into a Metal5 band under
a TopMetal1 band along the row, sp below the row's centre line and sn above
it. Near the middle of the row each band lands through 24 TopVia2 cuts on a
12 um TopMetal2 strap that runs down to its pin at the bottom edge. The sn
strap crosses the sp band, so it is longer than the sp strap (11.5 against
7 um). Magic extracts no inductance, so these figures must be added to the
source coil at the top level.

## Estimate

Inductance is the partial self-inductance of each piece, as a flat bar

    L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l]   nH, l, w, t in mm

and between two collinear pieces of the band the filament mutual inductance

    M = 0.1 [(a + b + g) ln(a + b + g) - (a + g) ln(a + g) - (b + g) ln(b + g) + g ln g]   nH

with a and b their lengths and g the gap. The band is cut at the segments,
each section carrying the quarter of the current of every segment beyond
it, and the band and strap are summed by their energy (L = sum of f_i f_j
M_ij over the sections, f the signed share of the current). The band is
taken as 3.55 um wide and 2 um thick (TopMetal1 over Metal5), the strap as
12 um wide and 3 um thick (TopMetal2). The band and strap meet at right
angles, which have no mutual inductance.

Resistance uses the kit's values in Magic's extraction table (9 ohm a cut
for Via1 to Via4, 2.2 for TopVia1, 1.1 for TopVia2, 0.018 ohm/sq on
TopMetal1, 0.011 on TopMetal2, 0.088 on Metal5), with the cuts counted in
build/gds/core.gds. The N segments reach their band through two Metal4
jumpers beside the drain riser, with fewer Via3 and Via4 cuts.

| part | sp | sn |
|---|---|---|
| band, segments 1.9, 22.3, 28.7 and 32.5 um from the strap (mirrored for sn) | 4.0 pH | 4.0 pH |
| strap | 1.3 pH | 2.8 pH |
| inductance | 5.3 pH | 6.8 pH |
| via stacks of four segments, with the TopVia1 above each | 0.164 ohm | 0.211 ohm |
| band | 0.053 ohm | 0.053 ohm |
| TopVia2 landing and strap | 0.050 ohm | 0.056 ohm |
| resistance | 0.27 ohm | 0.32 ohm |

Against the 0.11 nH source coil, the straps add 5 and 6% of its inductance
and 1.6 and 1.9 times its 0.17 ohm of loss. A tt copy of the ac deck from
`signoff run signoff/core.toml`, retuned as in the note on the extracted
gain, with 0.05 ohm more in the sn coil alone changes the gain by 0.018 dB
and the imbalance by 0.019 dB, so the difference between the halves does
not matter.

For the top level, each source coil is reduced by its strap and gets the
strap in series: 5.3 pH and 0.27 ohm for sp, 6.8 pH and 0.32 ohm for sn.
