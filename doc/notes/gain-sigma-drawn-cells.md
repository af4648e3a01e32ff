# Part-to-part gain with the bias cells drawn

With every cell drawn and extracted, the sign-off run of
signoff/caustab.toml (run A of the datasheet) missed two of our rows: the
high-range gain's sigma over 30 mismatch samples at tt read 0.158 dB
against 0.15 dB (gain_sigma), and the least of 30 samples at
ff_cold_slowpass, -40 C and 1.08 V read 16.997 dB against 17 dB
(gain_samples_lowest, sample 4; mean 17.366 dB, sigma 0.172 dB). With the
bias cells as schematics the same rows had read 0.134 dB and 17.04 dB.
The design review's V15 had found the floor without room for a part.

The drawn cells did not add mismatch of their own. The extracted bias cells
hold one device a finger where the schematics held one instance a device,
so the same seed gives each device another draw. A first drawing of
bias_gm, electrically the same but with two rows of dummy resistors that
draw numbers too, read 0.148 dB and 17.113 dB. Thirty samples give sigma
to about 13%, and the true sigma sits near the bound.

## Where the spread comes from

Each sample's run folder of run A was copied and rerun with the kit's
mm_ok=0 on every device but one group, so that only that group drew
mismatch (30 samples at tt, high-range gain):

| mismatch left in | sigma (dB) |
|---|---|
| every device | 0.158 |
| bias_dist's input-gate replica (M2, thirteen 5 um by 0.13 um fingers) | 0.137 |
| bias_gm's unit and K devices (M7, M9) | 0.091 |
| the core | 0.037 |
| bias_gm's resistors | 0.010 |
| bias_dist's cascode reference (M1, M7) | 0.009 |
| bias_gm's PMOS mirrors | 0.004 |

The replica sets the input pair's gate voltage, so its threshold offset
against the 144-finger pair moves the pair's current and the gain. The
unit and K devices set the loop's current. Both are small 0.13 and 0.2 um
devices.

## Three attempts

Each attempt edited the extracted netlist of every sample folder, so that
each added finger drew its own mismatch, and reran the 30 samples at tt and
at the lowest point. The supply current is that of the operating point at
tt, 1.2 V.

| attempt | sigma at tt (dB) | lowest point: least, sigma (dB) | power at tt (mW) | result |
|---|---|---|---|---|
| as drawn | 0.158 | 16.997, 0.172 | 9.53 | both rows missed |
| 1. replica as 26 fingers of 2.5 um, the same width and current | 0.156 | 18.085, 0.170 | 11.10 | no less spread; the narrow fingers' threshold raises the pair's current by 16% |
| 2. replica and its cascode doubled, with bias_gm's ig mirror and its degeneration doubled to feed them | 0.111 | 17.127, 0.122 | 10.28 | both rows met, power over the 10 mW limit |
| 3. attempt 2 and bias_gm's unit and K devices doubled | 0.101 | 16.812, 0.114 | 9.86 | the loop's current falls with the devices' current density, and the gain with it (17.54 dB at tt, 16.99 dB mean at the lowest point) |

The replica's current is 0.63 mA, so halving its spread costs 0.75 mW of
a margin of 0.47 mW, and larger unit and K devices change the loop's law.
Neither fits this issue's cells without the gain-law work of the plan
(architecture, Beyond the specification, step 2), which sets the loop
through ratios and raises the floor to 17.5 dB with sigma at most 0.12 dB.
Both rows stay in signoff/pending with the figures of run A until then.
None of the attempts was drawn.
