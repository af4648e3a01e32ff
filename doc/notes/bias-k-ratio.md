# Bias: K = 4 left the loop close to unity gain

With K = 4 the ratio of the two branch currents, taken with the loop open,
fell only from 1.15 at 1 uA to 1 at the operating point. The body effect on
the K-device (its source sits on REXT) and its short channel eat most of the
nominal factor of four. A 1% mirror error then moved the current by about
20%, and the operating point depended on the cascode gate level.

Fix: K = 8 (eight fingers). The open-loop ratio starts near 3.7 and crosses
1 with a slope of about -0.6 per unit of ln I, so a 1% error moves the
current by under 2%. REXT rose to 2.3 kohm for the same current.

The sizes above are those of the first-cut bias. The note on the second
bias architecture gives the present ones.
