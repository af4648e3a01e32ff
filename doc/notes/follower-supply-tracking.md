# Follower left saturation at 1.32 V

The first form of the follower set vpass, the pass device's gate, at VDD
less the pass device's Vsg, and took the followers' drain fd a fixed 0.17 to
0.3 V below it, through one unit of current in 41 kohm. fd therefore rose
with VDD while vcas did not. At ff, res and cap bcs, 85 C and 1.32 V, a point
that the gain rows run, the followers had 0.064 V across them against the
0.19 V that they need. vcas sat 38 mV above vref, the gain read 0.19 dB
above that of the old bias and a MODE edge took 0.40 us. The design review
of the change found it (F1 in the review table). Our own runs had covered
the five corners at their own supply only.

A longer resistor alone did not serve, because at ss, wcs, -40 C and
1.08 V the sinks at fd had only 65 mV of margin.

## Fix

The shift now follows VDD. M22 and R6 make a current of (VDD - Vsg) / R6,
M23 passes a copy of it through R4 from vpass to fd, and M24, M25 and M26
take the same current back out of fd, so the followers keep their two units.
With R4 half of R6, fd sits near half of VDD less Vsg. The mirrors are 1 um
long, because a 0.13 um mirror read up to 18 mV of offset at vcas from the
different drain voltages of M23 and M24.

Operating points in the scratch copy, followers' drain-source voltage
against the saturation voltage that the model reports, and the sinks' margin:

| point | vcas - vref (mV) | followers (V) | sinks (V) |
|---|---|---|---|
| ff, bcs, 85 C, 1.32 V | +5.8 | 0.283 against 0.168 | 0.599 against 0.283 |
| ss, wcs, -40 C, 1.08 V | -4.0 | 0.714 against 0.110 | 0.248 against 0.183 |
| tt, 1.2 V | -0.3 | 0.519 against 0.141 | 0.419 against 0.234 |
| ff, wcs, -40 C, 1.32 V | +2.3 | 0.442 against 0.116 | 0.486 against 0.180 |
| ss, bcs, 85 C, 1.32 V | 0.0 | 0.490 against 0.166 | 0.489 against 0.291 |

The mode row now runs on the mode bench at every corner, and the same bench
at ff_hot_lowv with 1.32 V gave 0.230 us in the first form's place of
0.40 us (`signoff sim signoff/caustab.toml mode --corner ff_hot_lowv --at temp=85 --at vdd=1.32`).
