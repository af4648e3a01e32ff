# Gain spread by axis

Each axis is taken one at a time from tt, 27 C and 1.2 V with the extra
corners of runs/spread.toml (ss_only and ff_only move the transistors
alone, res_* and cap_* the passives alone). The last rows are every corner,
supply and temperature of the sign-off, and the part-to-part spread over 30
mismatch samples at tt. The tables are written by `make spread`
(tools/record.tcl spread), one `signoff sim` run a row.

## First circuit

The first circuit as it landed: schematic core with wire-load estimates,
two instances per bench, first-cut bias with REXT 2.2 kohm. Made by an earlier
form of the same tool (its spread part, unchanged in what it runs) on a checkout of that commit (d97798b) with runs/spread.toml copied in.
Its mismatch row still compares two instances, so its step there is the
step between two parts.

| axis | high range (dB) | low range (dB) | step (dB) | command |
|---|---|---|---|---|
| process | 18.33 to 18.55 (0.21) | 9.83 to 10.19 (0.36) | 8.36 to 8.51 (0.14) | `signoff sim runs/spread.toml ac --samples 0 -j 2 --corner tt,ss_only,ff_only --at temp=27 --at vdd=1.2 --out build/spread/process` |
| res | 18.42 to 18.43 (0.01) | 9.97 to 9.99 (0.02) | 8.43 to 8.45 (0.02) | `signoff sim runs/spread.toml ac --samples 0 -j 2 --corner tt,res_wcs,res_bcs --at temp=27 --at vdd=1.2 --out build/spread/res` |
| cap | 18.33 to 18.43 (0.10) | 9.74 to 10.07 (0.34) | 8.30 to 8.59 (0.30) | `signoff sim runs/spread.toml ac --samples 0 -j 2 --corner tt,cap_wcs,cap_bcs --at temp=27 --at vdd=1.2 --out build/spread/cap` |
| temperature at tt | 18.11 to 18.55 (0.43) | 9.75 to 10.01 (0.25) | 8.36 to 8.54 (0.18) | `signoff sim runs/spread.toml ac --samples 0 -j 2 --corner tt --at temp=-40,27,85 --at vdd=1.2 --out build/spread/temp_tt` |
| temperature at ss | 18.20 to 18.33 (0.13) | 9.70 to 9.83 (0.13) | 8.43 to 8.59 (0.16) | `signoff sim runs/spread.toml ac --samples 0 -j 2 --corner ss_only --at temp=-40,27,85 --at vdd=1.2 --out build/spread/temp_ss` |
| temperature at ff | 18.01 to 18.89 (0.88) | 9.71 to 10.44 (0.73) | 8.30 to 8.45 (0.15) | `signoff sim runs/spread.toml ac --samples 0 -j 2 --corner ff_only --at temp=-40,27,85 --at vdd=1.2 --out build/spread/temp_ff` |
| supply at tt | 18.28 to 18.56 (0.27) | 9.85 to 10.10 (0.25) | 8.43 to 8.45 (0.02) | `signoff sim runs/spread.toml ac --samples 0 -j 2 --corner tt --at temp=27 --at vdd=1.08,1.2,1.32 --out build/spread/supply` |
| every corner, supply and temperature | 17.73 to 19.06 (1.33) | 9.24 to 10.80 (1.55) | 8.16 to 8.73 (0.58) | `signoff sim signoff/caustab.toml ac --samples 0 -j 2 --out build/spread/all` |
| mismatch, 30 samples at tt | 16.07 to 19.08, sigma 0.573 | 9.00 to 11.61, sigma 0.594 | 5.79 to 9.80, sigma 0.859 | `signoff sim signoff/caustab.toml ac --corner tt --at temp=27 --at vdd=1.2 --samples 30 -j 2 --out build/spread/mismatch` |

Imbalance over the same samples: 0.00 to 0.34, sigma 0.097 dB.

## Now

The drawn core extracted, one instance per bench, the tank trim, the second
bias with REXT 1.24 kohm and the replica-biased follower in bias_dist, and
the top level tuned for the drawn core.

| axis | high range (dB) | low range (dB) | step (dB) | command |
|---|---|---|---|---|
| process | 17.78 to 18.07 (0.28) | 9.31 to 9.50 (0.19) | 8.47 to 8.56 (0.10) | `signoff sim runs/spread.toml ac --samples 0 -j 8 --corner tt,ss_only,ff_only --at temp=27 --at vdd=1.2 --out build/spread/process` |
| res | 17.77 to 17.82 (0.05) | 9.26 to 9.31 (0.06) | 8.51 to 8.52 (0.01) | `signoff sim runs/spread.toml ac --samples 0 -j 8 --corner tt,res_wcs,res_bcs --at temp=27 --at vdd=1.2 --out build/spread/res` |
| cap | 17.71 to 17.82 (0.11) | 9.20 to 9.31 (0.10) | 8.47 to 8.58 (0.11) | `signoff sim runs/spread.toml ac --samples 0 -j 8 --corner tt,cap_wcs,cap_bcs --at temp=27 --at vdd=1.2 --out build/spread/cap` |
| temperature at tt | 17.67 to 17.82 (0.15) | 9.17 to 9.31 (0.13) | 8.49 to 8.54 (0.04) | `signoff sim runs/spread.toml ac --samples 0 -j 8 --corner tt --at temp=-40,27,85 --at vdd=1.2 --out build/spread/temp_tt` |
| temperature at ss | 17.89 to 18.07 (0.18) | 9.30 to 9.50 (0.20) | 8.55 to 8.59 (0.04) | `signoff sim runs/spread.toml ac --samples 0 -j 8 --corner ss_only --at temp=-40,27,85 --at vdd=1.2 --out build/spread/temp_ss` |
| temperature at ff | 17.54 to 17.81 (0.27) | 9.08 to 9.32 (0.24) | 8.45 to 8.49 (0.04) | `signoff sim runs/spread.toml ac --samples 0 -j 8 --corner ff_only --at temp=-40,27,85 --at vdd=1.2 --out build/spread/temp_ff` |
| supply at tt | 17.75 to 17.88 (0.13) | 9.25 to 9.36 (0.12) | 8.51 to 8.52 (0.01) | `signoff sim runs/spread.toml ac --samples 0 -j 8 --corner tt --at temp=27 --at vdd=1.08,1.2,1.32 --out build/spread/supply` |
| every corner, supply and temperature | 17.35 to 18.00 (0.65) | 8.90 to 9.47 (0.58) | 8.40 to 8.66 (0.26) | `signoff sim signoff/caustab.toml ac --samples 0 -j 8 --out build/spread/all` |
| mismatch, 30 samples at tt | 17.55 to 18.19, sigma 0.134 | 9.03 to 9.66, sigma 0.136 | 8.45 to 8.56, sigma 0.030 | `signoff sim signoff/caustab.toml ac --corner tt --at temp=27 --at vdd=1.2 --samples 30 -j 8 --out build/spread/mismatch` |

Over every corner, supply and temperature the high-range gain spans
0.65 dB and the low range 0.58 dB, against 1.33 and 1.55 dB before, so both
ranges meet the 0.9 dB stretch. The process axis is now the largest single
term (0.28 dB), with temperature at ff close behind (0.27 dB), and the step
still moves 0.26 dB over the corners, about equally with the transistors and
with the MIM corner (see the note on the step across passive corners).
What moved each axis is in the notes on the low range's tuning and on the
bias.

The process axis here is that of the ss and ff cards. Over seeds 1 to 100
of the kit's statistical libraries at tt, 27 C and 1.2 V the high-range gain
reads 17.50 to 18.31 dB (sigma 0.160 dB), wider than the 17.78 to 18.07 dB
of the cards, because the cards move the parameters that matter most to
this gain together in directions whose effects cancel (runs/process-mc.md,
`make process-mc`).
