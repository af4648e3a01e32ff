# Model bench run time

The model bench was budgeted at about three minutes a corner, with a
two-tone run like the iip3 bench's at 120 s. On the extracted core, with
485 MOS devices in the netlist, the iip3 bench's own deck (100 ns window
after 20 ns, 4 ps trapezoidal, reltol 1e-5) takes 390 to 540 s at tt,
almost all of it device evaluation. A two-tone run of that length does not
fit.

We shortened the two-tone run and coarsened its step, checked at tt with
the same tones of -40 dBm:

| tones (GHz) | window after settling | step, reltol | IIP3 (dBm) | time (s) |
|---|---|---|---|---|
| 2.440, 2.450 | 100 ns after 10 ns | 4 ps, 1e-5 | -3.311 | 540 |
| 2.440, 2.450 | 100 ns after 10 ns | 8 ps, 1e-5 | -5.719 | 336 |
| 2.440, 2.450 | 100 ns after 10 ns | 8 ps, 1e-4 | -3.329 | 267 |
| 2.44, 2.48 | 25 ns after 10 ns | 4 ps, 1e-5 | -3.472 | 205 |
| 2.44, 2.48 | 25 ns after 8 ns | 4 ps, 1e-4 | -3.472 | 159 |
| 2.44, 2.48 | 25 ns after 8 ns | 8 ps, 1e-4 | -3.473 | 78 |

Three runs shared the machine, so the times compare only roughly. Note that
8 ps with reltol 1e-5 read 2.4 dB low, so an 8 ps step is not safe in
general. The model bench uses 2.44 and 2.48 GHz at 8 ps with reltol 1e-4,
which reads 0.16 dB above the 10 MHz spacing at tt. The single-tone levels
run at the same settings, which read within 0.02 dB of 4 ps with reltol
1e-5 at -16, -10 and -6 dBm.

The MODE-edge transient lets ngspice choose its step up to 10 ns. It reads
the settling within 0.02 us of a run at 2 ns (3.61 against 3.62 us into the
low range) in 31 s against 124 s.

Even so, the bench takes about 4.5 to 5.5 minutes at tt, most of it the two
large-signal transients (about 135 s each). The low range's levels of -4
and -2 dBm are the slowest per nanosecond.

With the follower in bias_dist, `make model` on 6 cores read 275 to 387 s
a corner (runs/model.md), beside the iip3 and noise runs of the same
record. That is over the three minutes a corner that the bench was
budgeted, and it stays so: the two-tone and single-tone transients are
what the model takes its large-signal figures from.
