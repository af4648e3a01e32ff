# Bias: second architecture

The bias is still a beta multiplier referenced to REXT, with cascoded NMOS
devices, degenerated PMOS mirrors, a dominant pole on pg and the start-up
branch on vcb. Three things changed against the first cut, each for a
measured fault (gain spread of one part, supply coefficient, temperature
law). REXT is now 1.24 kohm (E96, 0.1%) with 0.11 V across it at tt.

## What changed

- The unit device M7 is twelve separate 5 um by 0.13 um fingers of the input
  device at about 7.5 uA each, and the K device M9 is twelve separate
  instances of 25 um by 0.2 um. The K device is longer than the unit device,
  so its threshold is lower by the reverse short-channel effect and this
  difference adds to V(REXT) together with the usual ratio term. The loop
  runs at 90 uA a branch.
- The replica in bias_dist is thirteen separate input-device fingers at the
  input device's current density (1:5.5 to a half), fed by seven PMOS
  mirror units, 627 uA at tt. Every short-channel device whose ratio sets
  the gain is written one instance per finger, so that each finger gets its
  own length draw as in layout.
- The cascodes of the loop are 0.5 um long, the ic and vcb outputs are 4 um
  long, and the cascode gate generator runs on long, wide devices with 15 uA
  into a 1.05 um cascode finger and R3. vcas no longer follows the supply.

## Why

A single finger has 4.8 mV of threshold spread plus a 1.5% length draw, and
0.08 dB of gain follows every millivolt at the input gate. The first cut had
two such fingers in series (loop unit and replica), so a part's gain moved
by 0.63 dB sigma on the extracted core. Area in the replica can only be
bought with current at the input device's density, so the replica takes
most of the added current, and the loop uses many low-density fingers.

A loop of low-density fingers alone runs close to PTAT and raises the gain
by about 2 dB from -40 to 85 C. The threshold difference of the 0.2 um K
device grows more slowly with temperature, and the blend of the two terms
holds the gain within 0.22 dB over temperature at every process corner.
The longer K device also makes ss parts draw a little more current than ff
parts, which the extracted core needs.

## Headroom at ss_cold and 1.08 V

From `make bias CORNER_LIBS="mos_ss res_wcs cap_wcs" TEMP=-40 BIAS_PARAMS="vdd=1.08"`:

| node | voltage | margin |
|---|---|---|
| pg (mirror gate, top of the K cascode) | 0.394 V | 0.16 V across M8 |
| K device drain | 0.234 V | 0.135 V across M9 above V(REXT) of 0.099 V |
| unit device drain | 0.199 V | |
| vcas | 0.968 V | 0.11 V across M4 in weak inversion |
| input device drain | 0.337 V | limit 0.25 V |

At ff_hot_lowv the K device drain is 0.089 V above its source, about three
thermal voltages, which is the smallest margin in the loop.

## Start-up and stability

The start-up branch is unchanged and senses vcb. The startup bench settles
within 2.9 us of the ramp at ss_cold, 0.7 us at ff_cold_slowpass and within
0.04 us elsewhere. The
loop gain at the operating point is low because V(REXT) is large against
the unit device's thermal voltage, and the bias block bench shows no ripple
with 1, 5 or 20 pF on REXT at ss_cold and ff_hot_lowv. With REXT shorted
the replica current rises 3.2 times and the core current 3.1 times at tt,
bounded by the 1.6 kohm mirror degeneration. At the fast corners the bound
is looser: a review run of the bias block bench with REXT at 1 ohm gave 4.9
times the core current at ff, res bcs, -40 C and 1.32 V (15.7 mA a half,
about 46 mW in all), and 4.0 times at ff, 85 C, 1.32 V.

## Power

The bias draws 0.83 mA at tt and 1.2 V against 0.24 mA before: 627 uA in
the replica, 180 uA in the loop and about 20 uA in the cascode gate and vcb
branches. The power bench reads 9.49 mW.
