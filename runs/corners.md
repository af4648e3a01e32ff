# caustab at every corner

Made by `make corners` (tools/corners.tcl) with signoff sim. Each table is
signoff's own spec/table.md of the run named above it, failures included.

## Every row at its corners, supplies and temperatures

`signoff sim signoff/caustab.toml ac noise iip3 power stability startup mode follower -j 8 --out build/corners/rows`

Every row met: yes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range gain at 2.44 GHz from the 50 ohm differential source, typical corner | at least 17 | 17.817 | dB | tt | 17.817 | 17.817 | met on the schematic |
| high-range gain at 2.44 GHz, every corner, supply and temperature | at least 17 | 17.352 | dB | ff_cold_slowpass temp=-40 vdd=1.08 | 17.352 | 18.004 | met on the schematic |
| highest high-range gain, recorded for the spread | at most 99 | 18.004 | dB | ss_cold temp=27 vdd=1.32 | 17.352 | 18.004 | met on the schematic (stretch) |
| lowest low-range gain, recorded for the spread | at least -99 | 8.8977 | dB | ff_hot_lowv temp=-40 vdd=1.08 | 8.8977 | 9.473 | met on the schematic (stretch) |
| highest low-range gain, recorded for the spread | at most 99 | 9.473 | dB | ss_cold temp=27 vdd=1.32 | 8.8977 | 9.473 | met on the schematic (stretch) |
| high-range gain minus low-range gain at 2.44 GHz | at least 7.5, at most 10.5 | 8.3972 | dB | ff_cold_slowpass temp=27 vdd=1.08 | 8.3972 | 8.6591 | met on the schematic |
| noise figure at 2.44 GHz, high range, from .noise | at most 4.5 | 2.8625 | dB | ff_hot_lowv temp=85 vdd=1.08 | 2.0289 | 2.8625 | met on the schematic |
| noise figure at 2.44 GHz, high range, typical corner | at most 3 | 2.4961 | dB | tt | 2.4961 | 2.4961 | met on the schematic (stretch) |
| worst S11 from 2.40 to 2.48 GHz, high range, 50 ohm differential | at most -7 | -16.308 | dB | ss_hot_fastpass temp=85 vdd=1.08 | -22.297 | -16.308 | met on the schematic |
| worst S11 from 2.40 to 2.48 GHz, low range, 50 ohm differential | at most -7 | -14.235 | dB | ss_hot_fastpass temp=85 vdd=1.08 | -22 | -14.235 | met on the schematic |
| two-tone IIP3, tones at 2.440 and 2.450 GHz, high range | at least -14 | -3.8996 | dBm | ff_cold_slowpass | -3.8996 | -1.9236 | met on the schematic |
| supply power with bias, from a transient, at 1.2 V | at most 10 | 9.5314 | mW | tt | 9.5314 | 9.5314 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz, high range | at least 1 | 16.014 |  | ff_hot_lowv | 16.014 | 20.078 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz, low range | at least 1 | 84.111 |  | ff_cold_slowpass | 84.111 | 88.649 | met on the schematic |
| time from the end of a 10 us supply ramp until the supply current is within 2% of its final value | at most 20 | 1.1592 | us | ss_cold | 0 | 1.1592 | met on the schematic |
| supply current at the end of the ramp bench; a bias stuck at zero current draws microamps | at least 1 | 6.869 | mA | ss_cold | 6.869 | 8.7628 | met on the schematic |
| gain difference between the two halves at 2.44 GHz, high range, mismatch samples | at most 0.5 | 0.03758 | dB | tt sample 4 | 0.00142 | 0.03758 | met on the schematic |
| least common-mode Rollett K from 0.1 to 10 GHz, worse of the two ranges | at least 1 | 14.256 |  | ff_cold_slowpass | 14.256 | 19.612 | met on the schematic |
| peak-to-peak ripple of bias_gm's mirror current over the last 2 us of the start-up run, share of its mean | at most 2 | 0 | % | tt | 0 | 0 | met on the schematic |
| time from a MODE edge until the supply current, vcas and the line switched on stay within 1% of final, worse direction | at most 0.5 | 0.4343 | us | ss_cold temp=85 vdd=1.08 | 0.11787 | 0.4343 | met on the schematic |
| phase margin of the follower loop that drives the cascode line, worse range | at least 60 | 86.891 | deg | ff_hot_lowv | 86.891 | 94.121 | met on the schematic |
| sigma of the high-range gain over 30 mismatch samples, so three sigma at most 0.45 dB | at most 0.15 | 0.13401 | dB | tt, sigma of 30 samples | 0.13401 | 0.13401 | met on the schematic |
| high-range gain in every one of 30 mismatch samples at the lowest-gain point | at least 17 | 17.045 | dB | ff_cold_slowpass temp=-40 vdd=1.08 sample 13 | 17.045 | 17.757 | met on the schematic |

## Stability at every supply and temperature

The stability rows name no supply or temperature, so this run adds every
combination of -40, 27 and 85 C with 1.08, 1.2 and 1.32 V at each corner.
The two-tone and start-up benches run at the five corners' own supply and
temperature only, because one run takes five to ten minutes and all 225
points of both would take about 50 CPU hours.

`signoff sim signoff/caustab.toml stability --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 -j 8 --out build/corners/sweep`

Every row met: yes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least Rollett K from 0.1 to 10 GHz, high range | at least 1 | 14.091 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 14.091 | 24.623 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz, low range | at least 1 | 76.787 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 76.787 | 93.912 | met on the schematic |
| least common-mode Rollett K from 0.1 to 10 GHz, worse of the two ranges | at least 1 | 11.517 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 11.517 | 21.679 | met on the schematic |

## Typical corner, schematic and drawn core

The top level is tuned for the core as drawn, so the schematic core runs
detuned here; the difference is the layout's cost at this tuning.

`signoff sim signoff/caustab.toml ac noise iip3 power stability startup mode follower --corner tt --schematic -j 8 --samples 0 --out build/corners/tt_schematic`

`signoff sim signoff/caustab.toml ac noise iip3 power stability startup mode follower --corner tt -j 8 --samples 0 --out build/corners/tt`

| row | schematic core | drawn core | difference | unit |
|---|---|---|---|---|
| gain_typ | 16.77 | 17.82 | +1.05 | dB |
| gain | 16.77 | 17.82 | +1.05 | dB |
| gain_peak | 16.77 | 17.82 | +1.05 | dB |
| gain_lo_floor | 7.932 | 9.306 | +1.37 | dB |
| gain_lo_peak | 7.932 | 9.306 | +1.37 | dB |
| step | 8.839 | 8.511 | -0.328 | dB |
| nf | 2.48 | 2.496 | +0.0163 | dB |
| nf_typ | 2.48 | 2.496 | +0.0163 | dB |
| s11_hi | -7.66 | -21.24 | -13.6 | dB |
| s11_lo | -6.964 | -17.89 | -10.9 | dB |
| iip3 | -2.967 | -3.301 | -0.334 | dBm |
| power | 9.531 | 9.531 | +1.32e-05 | mW |
| k_hi | 17.7 | 18.19 | +0.49 |  |
| k_lo | 126.4 | 84.59 | -41.8 |  |
| startup | 0 | 0 | +0 | us |
| startup_current | 7.943 | 7.943 | +1.1e-05 | mA |
| k_cm | 16.7 | 15.18 | -1.52 |  |
| bias_ripple | 0 | 0 | +0 | % |
| mode_settle | 0.2023 | 0.2453 | +0.0429 | us |
| follower_pm | 94.06 | 94.12 | +0.0561 | deg |
