# bias_gm: contact spacing where M4 and M5 met the mirror halves

Each mirror row starts with M4 or M5 (6 fingers of 5 um) followed by nine
half devices (12 fingers of 10 um). The first drawing abutted M4 and M5
against the first half, as the core abuts its segments, so that both guard
rings shared one side. The rings are of different heights, and the contacts
that each generator places along the shared side are on different pitches.
The kit's DRC reported 64 Cnt.b errors (contact space, 0.18 um) along that
side.

M4 and M5 now stand 1 um apart from the halves, each with its own ring. A
Metal1 strap across the gap joins the two rings, and one NWell rectangle
painted over the whole mirror block keeps a single well. A ring side is
shared only between devices of the same height (the halves, the unit and K
row, the cascode row and the resistor units).
