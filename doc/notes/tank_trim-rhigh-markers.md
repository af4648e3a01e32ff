# tank_trim: nSD and EXTBlock on the rhigh feeds

The kit marks an rhigh resistor with pSD, nSD and EXTBlock, each 0.18 um
outside its poly and identical to one another. Magic writes the generated
feed with pSD alone. Its output rules for nSD and EXTBlock (7/0 and 111/0)
produced nothing in a test cell with rhigh and rppd poly drawn in the top
cell, and the output style has a mask hint for EXTBlock but none for nSD.
Magic's GDS input rules make rhigh only where nSD covers the poly, and
rppd where it does not, so without nSD the feeds would not be read back as
rhigh.

In a trial with the generator's guard ring kept on the feed, pSD spread
over the ring, and with nSD drawn around the poly alone the kit's deck
reported Rhi.b (pSD and nSD not identical) and Rhi.d (SalBlock to contact
space).

Fix: tank_trim.tcl generates the feed with `guard 0`, as the kit's own
rhigh has no ring, and the feed's body is the substrate, which the switch
rings tie to vss. EXTBlock is a MASKHINTS_EXTBLOCK property on the feed
cell, as on the core's rppd units. For nSD the script writes a one-cell GDS
file (build/gds/tank_trim_nsd.gds) holding the rectangle, reads it with
`gds readonly true` and places that cell over each feed, so Magic copies
the rectangle into the cell's GDS as it stands. The kit's deck passes and
LVS matches both feeds as rhigh with their body on vss.
