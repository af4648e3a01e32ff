# Mismatch of one part

Thirty mismatch samples of one LNA instance, both ranges taken from the same
part, at the typical corner and at the corner point of lowest high-range
gain. Written by `make mismatch` (tools/record.tcl mismatch), with the drawn
core extracted, the second bias with its follower and REXT 1.24 kohm.

## tt, 27 C, 1.2 V

`signoff sim signoff/caustab.toml ac --corner tt --at temp=27 --at vdd=1.2 --samples 30 -j 8 --out build/mismatch/tt`

| figure | least | greatest | sigma | 3 sigma |
|---|---|---|---|---|
| gain_hi_db | 17.546 | 18.187 | 0.134 | 0.402 |
| gain_lo_db | 9.032 | 9.659 | 0.136 | 0.408 |
| step_db | 8.449 | 8.565 | 0.030 | 0.089 |
| imbalance_db | 0.001 | 0.063 | 0.014 | 0.042 |

## Lowest-gain point (ff_cold_slowpass -40 1.08)

`signoff sim signoff/caustab.toml ac --corner ff_cold_slowpass --at temp=-40 --at vdd=1.08 --samples 30 -j 8 --out build/mismatch/lowest`

| figure | least | greatest | sigma | 3 sigma |
|---|---|---|---|---|
| gain_hi_db | 17.045 | 17.757 | 0.147 | 0.441 |
| gain_lo_db | 8.627 | 9.332 | 0.151 | 0.453 |
| step_db | 8.340 | 8.473 | 0.035 | 0.104 |
| imbalance_db | 0.000 | 0.048 | 0.013 | 0.040 |

The high-range gain's three sigma is 0.40 dB at tt against the 0.45 dB of
the project row gain_sigma, and the least of the 30 samples at the lowest
point is 17.05 dB against the 17 dB of gain_samples_lowest. Both margins
are thin. The first circuit gave a sigma of 0.57 dB over 30 samples at tt
with the schematic core, and 0.63 dB once the core was drawn (runs/spread.md
and runs/bias-redesign.md).
