# bias_dist: contact bars where two rings share a line

The replica's M1 row first sat on M2's upper ring line, as the cascode
rows of the core do, and R4 and R5 sat on R6's ring line. The two rows
have different lengths (12 and 13 fingers, or 15 and 12 um against
30 um), so the generator spaced the ring contacts differently along the
shared line. The overlapping contacts merged into bars, and the kit's
deck reported ContBar length and spacing errors (CntB.a1, CntB.b, CntB.b2,
CntB.h1) and contact spacing (Cnt.b) along those lines.

Fix: the upper row stands 0.6 um above the lower one, with its own ring.
The replica's dummies join the two rings with Metal1 across the gap, and
R4 and R5 each take a 0.28 um Metal1 stub down to R6's ring.
