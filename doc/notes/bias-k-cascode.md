# Bias: K-device cascode and the supply

The cascode M8 above the K device has pg on its drain, and pg follows VDD
one for one. With a 0.13 um cascode the K device's drain moved by tens of
millivolts over the supply range, and its DIBL moved the replica current by
7.6% between 1.08 and 1.32 V in the first trial of the split loop.

Fix: M6 and M8 are 0.5 um long. The loop current now moves by 1.1% over
the supply range at tt and the core current by 2.6%, against 3.3% and 4.8%
in the first cut. The high-range gain moves by 0.07 to 0.19 dB with the
supply at any corner and temperature, against 0.20 to 0.53 dB.
