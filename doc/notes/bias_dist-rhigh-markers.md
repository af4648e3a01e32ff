# bias_dist: nSD and EXTBlock on the rhigh resistors

The first GDS of bias_dist had no nSD (7/0) and no EXTBlock (111/0) on its
rhigh resistors, and none on the rppd R3. Magic's output rules derive both
layers from the resistor body, but in this build neither rule writes a
shape, even with the cell flattened. The kit's GDS reading recognises rhigh
only where PolyRes, SalBlock, pSD, EXTBlock and nSD all meet, so without
them the extraction would see a poly wire or an rppd, not an rhigh.

The MASKHINTS property that layout/core.tcl uses for EXTBlock works only
for layers whose output rule has a mask-hints line, and nSD has none.

Fix: layout/bias_dist.tcl writes a small GDS file of one cell,
build/gds/bias_dist_markers.gds, with one rectangle per layer and
resistor (the resistor poly grown by 0.18 um), reads it after `gds
readonly true` and places it at the origin of the top cell. Magic copies
that cell into its output unchanged. The extracted netlist then holds five
rhigh and one rppd, LVS matches their types, and the kit's deck passes.
