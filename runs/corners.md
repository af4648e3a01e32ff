# caustab at every corner

Made by `make corners` (tools/corners.tcl) with signoff sim. Each table is
signoff's own spec/table.md of the run named above it, failures included.

## Every row at its corners, supplies and temperatures

`signoff sim signoff/caustab.toml ac noise iip3 iip3_lo power stability startup mode follower -j 8 --out build/corners/rows`

Every row met: no.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range gain at 2.44 GHz from the 50 ohm differential source, typical corner | at least 17 | 17.817 | dB | tt | 17.817 | 17.817 | met |
| high-range gain at 2.44 GHz, every corner, supply and temperature | at least 17 | 17.353 | dB | ff_cold_slowpass temp=-40 vdd=1.08 | 17.353 | 18.004 | met |
| highest high-range gain, recorded for the spread | at most 99 | 18.004 | dB | ss_cold temp=27 vdd=1.32 | 17.353 | 18.004 | met (stretch) |
| lowest low-range gain, recorded for the spread | at least -99 | 8.8923 | dB | ff_hot_lowv temp=-40 vdd=1.08 | 8.8923 | 9.4776 | met (stretch) |
| highest low-range gain, recorded for the spread | at most 99 | 9.4776 | dB | ss_cold temp=27 vdd=1.32 | 8.8923 | 9.4776 | met (stretch) |
| high-range gain minus low-range gain at 2.44 GHz | at least 7.5, at most 10.5 | 8.3935 | dB | ff_cold_slowpass temp=27 vdd=1.08 | 8.3935 | 8.6651 | met |
| noise figure at 2.44 GHz, high range, from .noise | at most 4.5 | 2.8628 | dB | ff_hot_lowv temp=85 vdd=1.08 | 2.0291 | 2.8628 | met |
| noise figure at 2.44 GHz, high range, typical corner | at most 3 | 2.4963 | dB | tt | 2.4963 | 2.4963 | met (stretch) |
| worst S11 from 2.40 to 2.48 GHz, high range, 50 ohm differential | at most -7 | -16.304 | dB | ss_hot_fastpass temp=85 vdd=1.08 | -22.284 | -16.304 | met |
| worst S11 from 2.40 to 2.48 GHz, low range, 50 ohm differential | at most -7 | -14.23 | dB | ss_hot_fastpass temp=85 vdd=1.08 | -21.991 | -14.23 | met |
| two-tone IIP3, tones at 2.440 and 2.450 GHz, high range | at least -14 | -3.8997 | dBm | ff_cold_slowpass | -3.8997 | -1.9242 | met |
| supply power with bias, from a transient, at 1.2 V | at most 10 | 9.5314 | mW | tt | 9.5314 | 9.5314 | met |
| least Rollett K from 0.1 to 10 GHz, high range | at least 1 | 16.013 |  | ff_hot_lowv | 16.013 | 20.075 | met |
| least Rollett K from 0.1 to 10 GHz, low range | at least 1 | 84.134 |  | ff_cold_slowpass | 84.134 | 88.675 | met |
| time from the end of a 10 us supply ramp until the supply current is within 2% of its final value | at most 20 | 1.2768 | us | ss_cold | 0 | 1.2768 | met |
| supply current at the end of the ramp bench; a bias stuck at zero current draws microamps | at least 1 | 6.869 | mA | ss_cold | 6.869 | 8.7627 | met |
| gain difference between the two halves at 2.44 GHz, high range, mismatch samples | at most 0.5 | 0.02917 | dB | tt sample 5 | 0.00092 | 0.02917 | met |
| least common-mode Rollett K from 0.1 to 10 GHz, worse of the two ranges | at least 1 | 14.291 |  | ff_cold_slowpass | 14.291 | 19.673 | met |
| peak-to-peak ripple of bias_gm's mirror current over the last 2 us of the start-up run, share of its mean | at most 2 | 0 | % | tt | 0 | 0 | met |
| time from a MODE edge until the supply current, vcas and the line switched on stay within 1% of final, worse direction | at most 0.5 | 0.44046 | us | ss_cold temp=85 vdd=1.08 | 0.11819 | 0.44046 | met |
| phase margin of the follower loop that drives the cascode line, worse range | at least 60 | 83.774 | deg | ff_cold_slowpass | 83.774 | 91.179 | met |
| noise figure at 2.44 GHz, low range, from .noise, recorded | no limit | 4.0061 | dB | tt temp=-40 vdd=1.08 | 3.8877 | 5.1854 | measured (stretch) |
| two-tone IIP3, low range, tones of -30 dBm at 2.440 and 2.450 GHz, recorded | no limit | -2.8115 | dBm | tt | -3.8391 | -1.3056 | measured (stretch) |
| sigma of the high-range gain over 30 mismatch samples, so three sigma at most 0.45 dB | at most 0.15 | 0.15779 | dB | tt, sigma of 30 samples | 0.15779 | 0.15779 | missed |
| high-range gain in every one of 30 mismatch samples at the lowest-gain point | at least 17 | 16.997 | dB | ff_cold_slowpass temp=-40 vdd=1.08 sample 4 | 16.997 | 17.754 | missed |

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
| least Rollett K from 0.1 to 10 GHz, high range | at least 1 | 14.078 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 14.078 | 24.628 | met |
| least Rollett K from 0.1 to 10 GHz, low range | at least 1 | 76.776 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 76.776 | 93.956 | met |
| least common-mode Rollett K from 0.1 to 10 GHz, worse of the two ranges | at least 1 | 11.528 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 11.528 | 21.774 | met |

## Typical corner, schematics and drawn cells

The top level is tuned for the cells as drawn, so the schematics run
detuned here; the difference is the layouts' cost at this tuning.

`signoff sim signoff/caustab.toml ac noise iip3 iip3_lo power stability startup mode follower --corner tt --schematic -j 8 --samples 0 --out build/corners/tt_schematic`

`signoff sim signoff/caustab.toml ac noise iip3 iip3_lo power stability startup mode follower --corner tt -j 8 --samples 0 --out build/corners/tt`

| row | schematics | drawn cells | difference | unit |
|---|---|---|---|---|
| gain_typ | 16.77 | 17.82 | +1.05 | dB |
| gain | 16.77 | 17.82 | +1.05 | dB |
| gain_peak | 16.77 | 17.82 | +1.05 | dB |
| gain_lo_floor | 7.925 | 9.305 | +1.38 | dB |
| gain_lo_peak | 7.925 | 9.305 | +1.38 | dB |
| step | 8.84 | 8.513 | -0.328 | dB |
| nf | 2.48 | 2.496 | +0.0165 | dB |
| nf_typ | 2.48 | 2.496 | +0.0165 | dB |
| s11_hi | -7.657 | -21.23 | -13.6 | dB |
| s11_lo | -6.964 | -17.89 | -10.9 | dB |
| iip3 | -2.967 | -3.301 | -0.335 | dBm |
| power | 9.531 | 9.531 | +4.32e-05 | mW |
| k_hi | 17.7 | 18.19 | +0.489 |  |
| k_lo | 126.4 | 84.61 | -41.8 |  |
| startup | 0 | 0 | +0 | us |
| startup_current | 7.943 | 7.943 | +3.6e-05 | mA |
| k_cm | 16.7 | 15.22 | -1.48 |  |
| bias_ripple | 0 | 0 | +0 | % |
| mode_settle | 0.203 | 0.256 | +0.053 | us |
| follower_pm | 94.07 | 91.18 | -2.89 | deg |
| nf_lo | 4.365 | 4.613 | +0.248 | dB |
| iip3_lo | -2.216 | -2.811 | -0.596 | dBm |
