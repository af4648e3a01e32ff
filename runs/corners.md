# caustab at every corner

Made by `make corners` (tools/corners.tcl) with signoff sim. Each table is
signoff's own spec/table.md of the run named above it, failures included.

## Every row at its corners, supplies and temperatures

`signoff sim signoff/caustab.toml ac noise iip3 power stability startup -j 8 --out build/corners/rows`

Every row met: yes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range gain at 2.44 GHz from the 50 ohm differential source, typical corner | at least 17 | 17.821 | dB | tt | 17.821 | 17.821 | met on the schematic |
| high-range gain at 2.44 GHz, every corner, supply and temperature | at least 17 | 17.357 | dB | ff_cold_slowpass temp=-40 vdd=1.08 | 17.357 | 18.01 | met on the schematic |
| highest high-range gain, recorded for the spread | at most 99 | 18.01 | dB | ss_cold temp=27 vdd=1.32 | 17.357 | 18.01 | met on the schematic (stretch) |
| lowest low-range gain, recorded for the spread | at least -99 | 8.8934 | dB | ff_hot_lowv temp=-40 vdd=1.08 | 8.8934 | 9.4764 | met on the schematic (stretch) |
| highest low-range gain, recorded for the spread | at most 99 | 9.4764 | dB | ss_cold temp=27 vdd=1.32 | 8.8934 | 9.4764 | met on the schematic (stretch) |
| high-range gain minus low-range gain at 2.44 GHz | at least 7.5, at most 10.5 | 8.4005 | dB | ff_cold_slowpass temp=27 vdd=1.08 | 8.4005 | 8.6677 | met on the schematic |
| noise figure at 2.44 GHz, high range, from .noise | at most 4.5 | 2.8646 | dB | ff_hot_lowv temp=85 vdd=1.2 | 2.0262 | 2.8646 | met on the schematic |
| noise figure at 2.44 GHz, high range, typical corner | at most 3 | 2.4962 | dB | tt | 2.4962 | 2.4962 | met on the schematic (stretch) |
| worst S11 from 2.40 to 2.48 GHz, high range, 50 ohm differential | at most -7 | -16.307 | dB | ss_hot_fastpass temp=85 vdd=1.08 | -22.359 | -16.307 | met on the schematic |
| worst S11 from 2.40 to 2.48 GHz, low range, 50 ohm differential | at most -7 | -14.221 | dB | ss_hot_fastpass temp=85 vdd=1.08 | -22.176 | -14.221 | met on the schematic |
| two-tone IIP3, tones at 2.440 and 2.450 GHz, high range | at least -14 | -3.9161 | dBm | ff_cold_slowpass | -3.9161 | -1.9301 | met on the schematic |
| supply power with bias, from a transient, at 1.2 V | at most 10 | 9.4885 | mW | tt | 9.4885 | 9.4885 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz, high range | at least 1 | 16.141 |  | ff_hot_lowv | 16.141 | 20.138 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz, low range | at least 1 | 84.007 |  | ss_cold | 84.007 | 88.935 | met on the schematic |
| time from the end of a 10 us supply ramp until the supply current is within 2% of its final value | at most 20 | 2.9109 | us | ss_cold | 0 | 2.9109 | met on the schematic |
| supply current at the end of the ramp bench; a bias stuck at zero current draws microamps | at least 1 | 6.8641 | mA | ss_cold | 6.8641 | 8.7111 | met on the schematic |
| gain difference between the two halves at 2.44 GHz, high range, mismatch samples | at most 0.5 | 0.04633 | dB | tt sample 9 | 0.0016 | 0.04633 | met on the schematic |
| least common-mode Rollett K from 0.1 to 10 GHz, worse of the two ranges | at least 1 | 14.349 |  | ss_cold | 14.349 | 19.774 | met on the schematic |
| peak-to-peak ripple of bias_gm's mirror current over the last 2 us of the start-up run, share of its mean | at most 2 | 0 | % | tt | 0 | 0 | met on the schematic |
| sigma of the high-range gain over 30 mismatch samples, so three sigma at most 0.45 dB | at most 0.15 | 0.13409 | dB | tt, sigma of 30 samples | 0.13409 | 0.13409 | met on the schematic |
| high-range gain in every one of 30 mismatch samples at the lowest-gain point | at least 17 | 17.1 | dB | ff_cold_slowpass temp=-40 vdd=1.08 sample 13 | 17.1 | 17.761 | met on the schematic |

## Stability at every supply and temperature

The stability rows name no supply or temperature, so this run adds every
combination of -40, 27 and 85 C with 1.08, 1.2 and 1.32 V at each corner.
The two-tone and start-up benches run at the five corners' own supply and
temperature only, because one run takes four to five minutes and all 225
points would take about 35 CPU hours.

`signoff sim signoff/caustab.toml stability --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 -j 8 --out build/corners/sweep`

Every row met: yes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least Rollett K from 0.1 to 10 GHz, high range | at least 1 | 14.137 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 14.137 | 24.745 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz, low range | at least 1 | 76.909 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 76.909 | 94.451 | met on the schematic |
| least common-mode Rollett K from 0.1 to 10 GHz, worse of the two ranges | at least 1 | 11.552 |  | ff_cold_slowpass temp=85.0 vdd=1.08 | 11.552 | 21.865 | met on the schematic |

## Typical corner, schematic and drawn core

The top level is tuned for the core as drawn, so the schematic core runs
detuned here; the difference is the layout's cost at this tuning.

`signoff sim signoff/caustab.toml ac noise iip3 power stability startup --corner tt --schematic -j 8 --samples 0 --out build/corners/tt_schematic`

`signoff sim signoff/caustab.toml ac noise iip3 power stability startup --corner tt -j 8 --samples 0 --out build/corners/tt`

| row | schematic core | drawn core | difference | unit |
|---|---|---|---|---|
| gain_typ | 16.79 | 17.82 | +1.03 | dB |
| gain | 16.79 | 17.82 | +1.03 | dB |
| gain_peak | 16.79 | 17.82 | +1.03 | dB |
| gain_lo_floor | 7.945 | 9.305 | +1.36 | dB |
| gain_lo_peak | 7.945 | 9.305 | +1.36 | dB |
| step | 8.842 | 8.516 | -0.326 | dB |
| nf | 2.479 | 2.496 | +0.0172 | dB |
| nf_typ | 2.479 | 2.496 | +0.0172 | dB |
| s11_hi | -7.692 | -21.32 | -13.6 | dB |
| s11_lo | -6.997 | -17.97 | -11 | dB |
| iip3 | -2.992 | -3.306 | -0.314 | dBm |
| power | 9.488 | 9.489 | +1.32e-05 | mW |
| k_hi | 17.83 | 18.29 | +0.465 |  |
| k_lo | 127.4 | 84.81 | -42.6 |  |
| startup | 0 | 0.03574 | +0.0357 | us |
| startup_current | 7.907 | 7.907 | +1.1e-05 | mA |
| k_cm | 16.81 | 15.28 | -1.53 |  |
| bias_ripple | 0 | 0 | +0 | % |
