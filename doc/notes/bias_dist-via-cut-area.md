# bias_dist: Via2 missing on the gate bars

The first LVS of the wired cell reported 38 nets against 21, with the
gates of the sinks, the level shift, the replica and M8 on nets of their
own. Each gate was reached by Via2 painted over the generator's 0.29 um
Metal2 gate bar, inset by 0.05 um at both ends to keep the Metal2 end cap.
That leaves a 0.19 um area, and Magic cuts a Via2 square only where the
painted area holds the 0.19 um cut plus its 5 nm border, so no cut was
written and nothing reported it.

Fix: the Via1 and Via2 areas in layout/bias_dist.tcl are inset by at most
(height - 0.2) / 2, which gives a 0.2 um area on a gate bar and a single
cut with 0.05 um of Metal2 above and below it. LVS then matched.
