# MODE settling at the crossings of supply and temperature

The mode_settle row ran at the five corners' own points, where the slowest
settling was 0.354 us (ss_cold, -40 C, 1.08 V). The same bench run at every
combination of -40, 27 and 85 C with 1.08, 1.2 and 1.32 V at each corner
(`signoff sim signoff/caustab.toml mode --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 --samples 0 -j 1`,
45 runs, 10.7 minutes on one core) found slower points that no corner's
own point holds:

| corner | temperature | supply | settling, worse direction (us) | vcas dip (mV) |
|---|---|---|---|---|
| ss_cold (ss, wcs, wcs) | 85 C | 1.08 V | 0.434 | 171 |
| ss_cold | 27 C | 1.08 V | 0.420 | 158 |
| ss_hot_fastpass (ss, bcs, bcs) | 85 C | 1.08 V | 0.358 | 148 |
| ss_hot_fastpass | 27 C | 1.08 V | 0.357 | 127 |
| ss_cold | -40 C | 1.08 V | 0.354 | 139 |

Slow devices at the low supply and a hot die give the follower the least
overdrive, so the dip on vcas is deepest there. Every point settles within
the 0.5 us of the row, with 0.066 us left at the worst.

## Fix

The row now runs at every supply and temperature, like the gain rows, so
CI holds the worst crossing. It adds 40 runs of about 17 s to CI, under
two minutes on 8 cores. The follower itself was not changed.
