# Magic: EXTBlock on the rppd units

Magic writes its rppd cells without EXTBlock (111/0), which the kit's deck
checks around the resistor poly (Rppd.d). We first gave the top cell one
MASKHINTS_EXTBLOCK property with a rectangle for each of the 49 units, and
the GDS came out with a single EXTBlock shape, over the unit at the lower
left. A small test with three of those rectangles kept two of them and cut
the third off at 46.6 um. We did not look for the rule behind it.

Fix: core.tcl sets the property once on the generated rppd cell, in that
cell's own coordinates (its poly bounding box plus 0.18 um), so every
instance of the unit carries its marker. The GDS now has 49 EXTBlock
shapes and the kit's deck passes.
