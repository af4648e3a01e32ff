# Rser legs: wiring resistance of the drawn array

The unit-resistor array has five columns of five rppd units (P N R N P) in
a ring of dummies, so both Rser legs and the Rpar chain share one
centroid. Each unit's two terminal bars get a Metal3 island through two
rows of Via2, and each Rser column carries two straps of Metal4 and Metal5,
one for its coil end (lp or ln) and one for its output end (outp or outn).
The straps land through TopVia1 on four 5 um TopMetal1 buses that lie
across the array, and each bus reaches the top edge on TopMetal1 with no
further via. The extracted netlist carries capacitance only, so none of
this resistance is in the simulated gain.

The first draw joined the straps with 3 um Metal5 buses above the array
and brought each bus to its pin on a 1.8 um Metal4 tab. The 18 Via4 cuts
under each tab were about 0.5 ohm alone, and a hand estimate put the
whole leg near 2 ohm of wiring. The TopMetal1 buses replaced both.

Estimate per leg, from a nodal model of the two columns (each strap a line
fed by five equal units and drained evenly over its landing, the buses and
risers as plain bars) with the kit's values in Magic's extraction table:
0.088 ohm/sq on Metal2 to Metal5, 0.018 ohm/sq on TopMetal1, 9 ohm a cut
for Via1 to Via4 and 2.2 ohm for TopVia1.

| part | P leg | N leg |
|---|---|---|
| vias of the ten units (Via1 in the PCell 19, Via2 38 and Via3 27 at each end) | 0.21 ohm | 0.21 ohm |
| straps and TopVia1 landings (20 cuts each) | 0.16 ohm | 0.15 ohm |
| TopMetal1 buses and risers to the pins | 0.12 ohm | 0.29 ohm |
| total, against 6.07 ohm of units | 0.49 ohm | 0.65 ohm |

By the plan's 0.25 dB an ohm, this lowers the gain by about 0.12 and 0.16 dB
and leaves 0.04 dB between the halves. The N buses are longer because their
pins sit to the right of the P buses, which they must clear on the same
layer.
