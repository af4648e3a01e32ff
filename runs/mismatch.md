# Mismatch of one part

Thirty mismatch samples of one LNA instance, both ranges taken from the same
part, at the typical corner and at the corner point of lowest high-range
gain. Written by `make mismatch` (tools/record.tcl mismatch), with the core,
bias_gm, bias_dist and tank_trim drawn and extracted and REXT 1.24 kohm.
The extracted cells hold one device a finger, and each finger draws its own
mismatch.

## tt, 27 C, 1.2 V

`signoff sim signoff/caustab.toml ac --corner tt --at temp=27 --at vdd=1.2 --samples 30 -j 8 --out build/mismatch/tt`

| figure | least | greatest | sigma | 3 sigma |
|---|---|---|---|---|
| gain_hi_db | 17.488 | 18.197 | 0.158 | 0.474 |
| gain_lo_db | 8.946 | 9.668 | 0.162 | 0.486 |
| step_db | 8.414 | 8.628 | 0.052 | 0.155 |
| imbalance_db | 0.001 | 0.056 | 0.014 | 0.042 |

## Lowest-gain point (ff_cold_slowpass -40 1.08)

`signoff sim signoff/caustab.toml ac --corner ff_cold_slowpass --at temp=-40 --at vdd=1.08 --samples 30 -j 8 --out build/mismatch/lowest`

| figure | least | greatest | sigma | 3 sigma |
|---|---|---|---|---|
| gain_hi_db | 16.997 | 17.754 | 0.172 | 0.516 |
| gain_lo_db | 8.553 | 9.333 | 0.181 | 0.543 |
| step_db | 8.287 | 8.543 | 0.061 | 0.183 |
| imbalance_db | 0.003 | 0.046 | 0.013 | 0.038 |

The high-range gain's sigma is 0.158 dB at tt against the 0.15 dB of the
project row gain_sigma, and the least of the 30 samples at the lowest point
is 16.997 dB against the 17 dB of gain_samples_lowest. Both rows are missed
and stand in signoff/pending. With the bias cells as schematics the same
runs read 0.134 dB and 17.045 dB. Most of the spread comes from bias_dist's
input-gate replica and bias_gm's unit and K devices; the note on
part-to-part gain with the bias cells drawn takes it apart and records
three attempts to shrink it. The first circuit gave a sigma of 0.57 dB over
30 samples at tt with the schematic core, and 0.63 dB once the core was
drawn (runs/spread.md and runs/bias-redesign.md).
