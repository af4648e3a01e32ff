# Rser legs: wiring resistance of the drawn array

The unit-resistor array has five columns of five rppd units (P N R N P) in
a ring of dummies, so both Rser legs and the Rpar chain share one
centroid. Each terminal bar of a Rser unit gets a Metal1 plate reaching
toward the body with one more row of Via1 beside the row in the unit
itself, a Metal2 plate with three rows of Via2 and a Metal3 island. Each
Rser column carries two straps of Metal4 and Metal5, 4.14 um wide, one
for its coil end (lp or ln) and one for its output end (outp or outn), and
each strap lands through TopVia1 on a TopMetal1 bus that lies across the
array. The extracted netlist carries capacitance only, so none of this
resistance is in the simulated gain.

The buses are ordered outp, lp, ln and outn from the bottom. The N buses
lie above the P buses, so the ln riser only has to clear the outn bus and
the lp riser only the two N buses, and both stay over the array. Only
outp has to go round all the others, on an 18 um riser at the right-hand
edge. The P buses are 6 um tall and the N buses 4 um, which brings the two
legs level. The pins are on the top edge:

| pin | x (um) |
|---|---|
| lp | 14.0 to 27.3 |
| outn | 33.6 to 52.1 |
| ln | 53.8 to 62.0 |
| outp | 67.5 to 85.5 |

## Estimate

The estimate is a nodal model of the two columns of each leg between its
pins. Each strap is a line fed by five equal units and drained evenly over
its TopVia1 landing, and the buses and risers are plain bars. It uses the
kit's values in Magic's extraction table (0.088 ohm/sq on Metal2 to
Metal5, 0.018 ohm/sq on TopMetal1, 9 ohm a cut for Via1 to Via4 and
2.2 ohm for TopVia1), with the cuts counted in build/gds/core.gds after
`make layout`.

| part | P leg | N leg |
|---|---|---|
| vias of the ten units (Via1 38, Via2 57 and Via3 30 at each end) | 0.14 ohm | 0.14 ohm |
| straps and TopVia1 landings (30 cuts for P, 20 for N) | 0.11 ohm | 0.16 ohm |
| TopMetal1 buses and risers to the pins | 0.15 ohm | 0.08 ohm |
| total, against 6.07 ohm of units | 0.39 ohm | 0.38 ohm |

The first draw had 0.49 and 0.65 ohm. A tt copy of the ac deck from
`signoff sim signoff/core.toml ac --corner tt` with 0.39 and 0.38 ohm in
RWIREP and RWIREN, and the strap figures of the note on the source
straps, gives 17.78 dB, against 17.60 dB with the old estimates on the
same layout.

The 0.2 ohm a leg that we aimed for is not reached. Via3 is limited to
three rows on half a column, each strap lands on one bus only, and the
second Via1 row is all that fits beside the unit's own row, because Magic
places cuts on a fixed grid.
