# Step between ranges moves with the passive corners

The first full sign-off run on the schematic met every gain row, but the
low-range spread came out at 1.553 dB against its 1.5 dB limit, while the
high range spread 1.33 dB. The step between the ranges spans 8.16 to
8.73 dB over the corners, where the budget allowed 0.2 dB of variation.

The step follows the resistor and MIM corners rather than the transistors:
every run of ff_cold_slowpass (res and cap wcs) lies near 8.16 to 8.21 dB,
and every run of ss_hot_fastpass (res and cap bcs) near 8.64 to 8.73 dB.
The input match also differs between the ranges at tt (S11 -20.5 dB high,
-17.2 dB low), which points at reverse feedback from the output through the
cascode and input Cgd, whose share changes with the output swing and so
with the range.

A copy of the ac deck with 100 pF from each output to ground, which holds
the outputs near AC ground, gives a step of 8.54 dB at both -40 and 85 C at
tt, where the loaded deck gives 8.38 and 8.58 dB. The step's dependence on
temperature and on the passives therefore comes from the output swing and
not from the current division between the units.

Most of the passive-corner part was the low range's tuning, mended by the
tank trim (see the note on the low range's tuning). The step still spans
0.42 dB over every corner, supply and temperature (runs/spread.md), against
0.2 dB in the plan's spread budget.
