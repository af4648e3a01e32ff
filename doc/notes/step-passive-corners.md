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
with the range. That explanation has not been checked by a run yet.

No fix yet. The corners are the next step of the work, and the row stands in
signoff/pending with its figure.
