# nSD and EXTBlock on the rhigh resistors

The kit marks an rhigh resistor with pSD, nSD and EXTBlock, each 0.18 um
outside its poly, and an rppd with EXTBlock. The first GDS of tank_trim
and of bias_dist had no nSD (7/0) and no EXTBlock (111/0) on their rhigh
resistors, and bias_dist's rppd R3 had no EXTBlock. Magic's output rules
derive both layers from the resistor body, but in this build neither rule
writes a shape, even with the cell flattened. Magic's GDS reading makes
rhigh only where nSD covers the poly, so without it the extraction saw a
poly wire or an rppd.

The MASKHINTS property that the core uses for EXTBlock on its rppd units
works only for layers whose output rule has a mask-hints line, and nSD has
none.

In a trial with the generator's guard ring kept on tank_trim's feeds, pSD
spread over the ring, and with nSD drawn around the poly alone the kit's
deck reported Rhi.b (pSD and nSD not identical) and Rhi.d (SalBlock to
contact space). The feeds are generated with `guard 0`, as the kit's own
rhigh has no ring, and their body is the substrate, which the switch rings
tie to vss.

Fix: markerCell in layout/primitives.tcl writes a GDS file of one cell
with the marker rectangles (build/gds/CELL_markers.gds or
tank_trim_nsd.gds), reads it after `gds readonly true`, and the cell
script places it over the resistors, so Magic copies the rectangles into
its output unchanged. tank_trim keeps EXTBlock as a mask hint and takes
nSD from the marker cell; bias_dist takes both from it. The extracted
netlists then hold the rhigh and rppd devices of the schematics, LVS
matches their types, and the kit's deck passes on both cells.
