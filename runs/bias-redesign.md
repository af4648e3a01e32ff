# Bias redesign: spread, mismatch and the other rows

All figures are from `signoff sim` on the extracted core with the bias cells
as schematics, at commit 11dfca0 of the rest of the tree, with REXT 1.24 kohm.
The first-cut column comes from the same commands on the same tree with the
first-cut bias_gm and bias_dist and REXT 2.2 kohm.

## High-range gain by axis

One axis at a time from tt, 27 C and 1.2 V, with the corners of
runs/spread.toml, recorded by `tclsh tools/record.tcl spread signoff/caustab.toml runs/spread.toml OUT 3`.

| axis | first cut (dB) | this bias (dB) | command |
|---|---|---|---|
| process | 17.66 to 18.00 (0.34) | 17.77 to 18.05 (0.28) | `signoff sim runs/spread.toml ac --samples 0 -j 3 --corner tt,ss_only,ff_only --at temp=27 --at vdd=1.2` |
| res | 17.76 to 17.80 (0.04) | 17.76 to 17.80 (0.04) | `signoff sim runs/spread.toml ac --samples 0 -j 3 --corner tt,res_wcs,res_bcs --at temp=27 --at vdd=1.2` |
| cap | 17.67 to 17.78 (0.11) | 17.69 to 17.80 (0.11) | `signoff sim runs/spread.toml ac --samples 0 -j 3 --corner tt,cap_wcs,cap_bcs --at temp=27 --at vdd=1.2` |
| temperature at tt | 17.64 to 17.86 (0.22) | 17.67 to 17.80 (0.13) | `signoff sim runs/spread.toml ac --samples 0 -j 3 --corner tt --at temp=-40,27,85 --at vdd=1.2` |
| temperature at ss | 17.63 to 17.66 (0.04) | 17.86 to 18.05 (0.19) | `signoff sim runs/spread.toml ac --samples 0 -j 3 --corner ss_only --at temp=-40,27,85 --at vdd=1.2` |
| temperature at ff | 17.72 to 18.25 (0.53) | 17.55 to 17.77 (0.22) | `signoff sim runs/spread.toml ac --samples 0 -j 3 --corner ff_only --at temp=-40,27,85 --at vdd=1.2` |
| supply at tt | 17.64 to 17.90 (0.25) | 17.75 to 17.86 (0.11) | `signoff sim runs/spread.toml ac --samples 0 -j 3 --corner tt --at temp=27 --at vdd=1.08,1.2,1.32` |
| every corner, supply and temperature | 17.27 to 18.37 (1.10) | 17.37 to 17.98 (0.61) | `signoff sim signoff/caustab.toml ac --samples 0 -j 3` |
| mismatch, 30 samples at tt | 15.19 to 18.79, sigma 0.628 | 17.58 to 18.17, sigma 0.135 | `signoff sim signoff/caustab.toml ac --corner tt --at temp=27 --at vdd=1.2 --samples 30 -j 3` |

The low range follows: 0.53 dB over every corner, supply and temperature
against 1.24 dB, and a sigma of 0.137 dB over 30 samples at tt.

## Mismatch at the lowest-gain points

The lowest high-range gain over the 45 corner points is 17.37 dB at
ff_cold_slowpass, -40 C and 1.08 V, and 17.41 dB at ff_hot_lowv at the same
temperature and supply. Recorded by `tclsh tools/record.tcl mismatch signoff/caustab.toml CORNER -40 1.08 OUT 3`.

| point | least of 30 | greatest | sigma | command |
|---|---|---|---|---|
| ff_cold_slowpass, -40 C, 1.08 V | 17.112 | 17.780 | 0.150 | `signoff sim signoff/caustab.toml ac --corner ff_cold_slowpass --at temp=-40 --at vdd=1.08 --samples 30 -j 3` |
| ff_hot_lowv, -40 C, 1.08 V | 17.150 | 17.828 | 0.154 | `signoff sim signoff/caustab.toml ac --corner ff_hot_lowv --at temp=-40 --at vdd=1.08 --samples 30 -j 3` |

## Other rows

`signoff sim signoff/caustab.toml ac noise power stability startup --samples 0 -j 3`
and `signoff sim signoff/caustab.toml iip3 --samples 0 -j 3`, worst of every
corner and `at` point.

| row | first cut | this bias | limit |
|---|---|---|---|
| gain, high range, least | 17.27 dB | 17.37 dB | at least 17 dB |
| gain at tt | 17.78 dB | 17.80 dB | at least 17 dB |
| step | 8.41 to 8.68 dB | 8.42 to 8.69 dB | 7.5 to 10.5 dB |
| noise figure, worst | | 2.87 dB | at most 4.5 dB |
| noise figure at tt | | 2.50 dB | stretch 3 dB |
| S11, high and low range, worst | -15.47 and -13.59 dB | -15.58 and -13.63 dB | at most -7 dB |
| IIP3, worst | | -3.94 dBm | at least -14 dBm |
| power at tt, 1.2 V | 8.76 mW | 9.49 mW | at most 10 mW |
| Rollett K, high and low range, least | | 16.0 and 83.9 | at least 1 |
| common-mode K, least | | 14.4 | at least 1 |
| start-up settling, worst | | 2.9 us at ss_cold | at most 20 us |
| supply current after the ramp, least | | 6.86 mA at ss_cold | at least 1 mA |
| bias ripple | | 0% | at most 2% |
| imbalance, 30 samples at tt | | 0.059 dB | at most 0.5 dB |

Blank first-cut cells were not rerun on this tree.
