# Model's large-signal law and the two-tone IIP3

The specification's two-tone IIP3 at tt on the extracted core is
-3.3 dBm, and the transistors' single-tone gain at 2.44 GHz rises with
level instead of falling. We measured the single-tone gain with a staircase
of levels in one transient (4 ps, reltol 1e-5, 10 periods to settle and 10
to measure a level):

| available power (dBm) | -30 | -20 | -16 | -13 | -10 | -8 | -6 | -4 |
|---|---|---|---|---|---|---|---|---|
| high range, gain change (dB) | +0.003 | +0.034 | +0.075 | +0.13 | +0.26 | +0.29 | 0.00 | -0.81 |

The low range reads +0.05 dB at -10 dBm, -0.6 dB at -4 dBm and -1.5 dB at
-2 dBm.

A memoryless cubic fitted to the IIP3's magnitude would expand 1.7 dB at
-10 dBm, and one fitted to the single tones at -20 dBm would put the IIP3
near +4 dBm. The third-order products of two tones 10 MHz apart are thus
about 7 dB above what the single-tone gain implies, which is the mark of a
low-frequency node (bias lines and decoupling) that responds at the beat
frequency and not at DC. No memoryless law holds both. A law with its cubic
held at the IIP3 and fifth and seventh orders fitted to the single tones
missed those tones by up to 0.35 dB between the fitted levels.

We fit the model's law y = x (1 + c3 x^2 + c5 x^4 + c7 x^6) to three
single-tone levels a range against a -30 dBm reference (-16, -10 and
-6 dBm high, -10, -4 and -2 dBm low), which reproduces every level in
between within 0.02 dB high and 0.06 dB low, with its sign taken from the
run. The two-tone IIP3 is carried beside it as a figure of its own
(`iip3_hi_dbm`), and the bench prints the law's own intercept
(`iip3_law_dbm`) so that the difference stays visible. A system simulation
that needs the intermodulation at the specification's level must take it
from that figure, not from the law's products.
