# Low-range IIP3 in the high range's deck

The first low-range two-tone run followed the high-range one in the same
deck: after the high-range transient, MODE was altered to 0 and the tones
to -30 dBm, and a second transient ran. It read -5.10 dBm at tt and
-11.19 dBm at ss_cold, with the lower and upper products 1.4 dB apart at
tt. A deck with MODE low and the tones at -30 dBm from the start read
-2.81 dBm at tt (lower and upper 0.16 dB apart) and -2.48 dBm at ss_cold,
in line with the design review's -1.3 to -3.8 dBm.

We did not find where the altered run goes wrong. The bias loop is
self-biased, and its operating point after an alter starts from the
previous solution, which can leave it in another state. We did not trust
the altered run.

Fix: the low range has its own bench, bench/iip3_lo.sp, which sets MODE
and the tone level before the operating point. Both two-tone decks share
the sources and the transient in bench/two_tone.sp. As two benches they
also run side by side, which halves the longest run of a sign-off.
