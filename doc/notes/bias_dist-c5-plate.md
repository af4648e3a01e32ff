# bias_dist: C5's bottom plate on the vss sheet

The first LVS reported vdd and vss shorted. The Metal5 sheet that joins
the bottom plates of C1 to C4 and C6 to vss began at the right edge of
C5's own Metal5 plate, which is vdd, and the two touched along that edge
and at a corner of the rail above.

Fix: the sheet and the rail's Metal5 start at column A, 1 um right of
C5's plate, and C1 joins the sheet along its own row only. C5's plate
reaches the vdd rail through its own Metal5 strap, which carries the vdd
pin.
