# bias_dist: wide Metal1 rails on the guard rings

The vss and vdd rails were first Metal1 bars 1.28 um wide painted over the
ring lines of the NMOS and PMOS rows. Merged with a ring, the bar made the
ring's inner edge part of a line wider than 0.3 um, which must stand
0.22 um from other Metal1 over a run of more than 1 um (M1.e). The
generator's gate bars lie 0.185 um inside the ring, so the kit's deck
flagged every device on the rails.

Fix: each bar stops 0.4 um outside the ring line and meets it through
Metal1 stubs 0.28 um wide every 2 um. A line narrower than 0.3 um does not
count as wide, so the rings keep their generated spacing.
