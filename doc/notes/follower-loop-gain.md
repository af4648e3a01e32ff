# Loop gain of the cascode-line follower

The follower that drives vcas is a feedback loop: the pass device M27 sets
vcas, the followers M18 and M19 carry vcas to fd, and fd returns through R4
to vpass, the pass device's gate, with R5 and C5 as the compensation from
vpass to VDD. Its margin had been taken once, in a scratch copy, and no
bench reran it, so a later change to bias_dist could take it away unseen.

The follower bench (bench/follower.tcl) now opens the loop at every corner.
It copies the netlist that signoff supplies, moves the gate of the one
device in bias_dist whose gate is on vpass to a new net, and puts a 0 V
source and a current source at the break. Two AC runs, one with each source
driven, give the loop gain by Middlebrook's double injection, which keeps
the loading of both sides (measure::loopGain). The device is found by its
gate net rather than by its name, since a drawn bias_dist will renumber it.

Project row follower_pm holds the worse range's phase margin to at least
60 degrees. `signoff sim signoff/caustab.toml follower --samples 0 -j 1`
at the five corners' own points:

| corner | DC loop gain (dB) | crossover (MHz) | phase margin, high / low range (deg) |
|---|---|---|---|
| tt | 33.5 | 7.1 | 94.4 / 94.1 |
| ss_cold | 33.0 | 9.4 | 93.2 / 93.0 |
| ff_hot_lowv | 30.6 | 4.8 | 87.1 / 86.9 |
| ss_hot_fastpass | 32.3 | 5.2 | 89.7 / 89.5 |
| ff_cold_slowpass | 34.3 | 10.5 | 88.6 / 88.3 |

The loop has one dominant pole from the compensation, so the margin sits
near 90 degrees and barely depends on the range. A bench run takes about
4 s a corner.
