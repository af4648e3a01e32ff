# Mismatch of one part

Thirty mismatch samples of one LNA instance, both ranges taken from the same
part, at the typical corner and at the corner point of lowest high-range
gain. Written by `make mismatch` (tools/record.tcl mismatch), with the drawn
core extracted, the second bias and REXT 1.24 kohm.

## tt, 27 C, 1.2 V

`signoff sim signoff/caustab.toml ac --corner tt --at temp=27 --at vdd=1.2 --samples 30 -j 8 --out build/mismatch/tt`

| figure | least | greatest | sigma | 3 sigma |
|---|---|---|---|---|
| gain_hi_db | 17.600 | 18.184 | 0.134 | 0.402 |
| gain_lo_db | 9.043 | 9.584 | 0.136 | 0.408 |
| step_db | 8.462 | 8.600 | 0.037 | 0.112 |
| imbalance_db | 0.000 | 0.054 | 0.014 | 0.043 |

## Lowest-gain point (ff_cold_slowpass -40 1.08)

`signoff sim signoff/caustab.toml ac --corner ff_cold_slowpass --at temp=-40 --at vdd=1.08 --samples 30 -j 8 --out build/mismatch/lowest`

| figure | least | greatest | sigma | 3 sigma |
|---|---|---|---|---|
| gain_hi_db | 17.100 | 17.761 | 0.149 | 0.447 |
| gain_lo_db | 8.655 | 9.257 | 0.153 | 0.459 |
| step_db | 8.349 | 8.506 | 0.043 | 0.129 |
| imbalance_db | 0.001 | 0.035 | 0.012 | 0.035 |

The high-range gain's three sigma is 0.40 dB at tt against the 0.45 dB of
the project row gain_sigma, and the least of the 30 samples at the lowest
point is 17.10 dB against the 17 dB of gain_samples_lowest. Both margins
are thin. The first circuit gave a sigma of 0.57 dB over 30 samples at tt
with the schematic core, and 0.63 dB once the core was drawn (runs/spread.md
and runs/bias-redesign.md).
