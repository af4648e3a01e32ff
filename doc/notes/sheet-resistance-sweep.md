# Sheet-resistance sweep: the unit, the bias cells and the plain shunt

`make rsh-sweep` sets the rppd sheet through the params key of each corner
in runs/rsh-sweep.toml. signoff writes it as `.param rsh_rppd=...` after the
.lib lines of run.sp, and in ngspice the last definition wins, so it
replaces the value of the corner's res card. We checked this on a deck of
one rppd unit (8 um by 1.6 um, 1 V across it, op at 27 C):

| deck | unit (ohm) |
|---|---|
| res_typ | 60.69 |
| res_wcs | 65.88 |
| res_typ or res_wcs, rsh_rppd 208.0 after the .lib line | 50.30 |
| res_typ or res_wcs, rsh_rppd 312.0 after the .lib line | 71.07 |
| res_typ, rsh_rppd 208.0 before the .lib line | 60.69 |

The unit's head resistance (8.7 of its 60.7 ohm) does not follow the sheet,
so 0.8 and 1.2 of the sheet move the unit by -17.1% and +17.1%. The unit
reads 60.74, 60.69 and 60.79 ohm at -40, 27 and 85 C, so temperature plays
no part in the sweep.

## Against the calculation

tools/loadcalc.tcl scales the whole unit. Taken at the unit's own scale of
0.829 and 1.171, its loadMagnitude gives -0.08 and -0.05 dB for the
compensated load and -1.36 and +1.11 dB for the 109 ohm plain shunt. The
sweep's high-range gain at tt moves by -0.152 and -0.028 dB and by -1.311
and +1.055 dB (runs/rsh-sweep.md). The plain shunt follows the calculation
within 0.06 dB. The compensated load's flat point lies near 1.1 of typical
in simulation, not at 1.0.

## Load and bias cells apart

We reran copies of the 1.0 point's run folders of `make rsh-sweep` by hand
at tt and ff_hot_lowv, with the length of the rppd devices scaled by 0.8 or
1.2 in the core alone (the load's units) or in bias_gm and bias_dist alone.
A length scales the body as the sheet does and leaves the head. Change of
the high-range gain from the 1.0 point:

| corner | rppd scaled | at 0.8 (dB) | at 1.2 (dB) |
|---|---|---|---|
| tt | load | -0.139 | -0.027 |
| tt | bias cells | -0.013 | +0.004 |
| tt | every rppd (the sweep) | -0.152 | -0.028 |
| ff_hot_lowv | load | -0.178 | +0.015 |
| ff_hot_lowv | bias cells | -0.149 | +0.151 |
| ff_hot_lowv | every rppd (the sweep) | -0.327 | +0.157 |

At ff_hot_lowv the bias cells give half of the movement. bias_dist's R3,
under the reference of the cascode line, scaled to 0.8 alone moves vcas
from 0.883 to 0.807 V and the gain by -0.074 dB. bias_gm's rppd scaled to
0.8 alone lowers the supply current by 1.0% (8.597 to 8.509 mA) and the
gain by -0.069 dB. At tt the same change of the bias cells moves vcas from
0.939 to 0.874 V, and the gain by only 0.013 dB. At 1.08 V and 85 C the
gain depends on the cascode line, so the 0.48 dB high-range spread of the
compensated load there is more the bias cells' than the load's.

This is open. The corners' own res cards span 234 to 286 ohm/sq, so the
sign-off's spread rows do not see the ends of this sweep.

## Plain shunt tuning

The plain shunt variant (runs/plain-shunt.patch) connects the coil to the
outputs and adds rppd units of the core's size across the tank. An ideal
resistor in their place, at tt, gave 17.63 dB at 199 ohm and 17.83 dB at
210 ohm, against 17.82 dB for the product. Two chains of seven units
(212 ohm at typical) give 17.87 dB and a peak at 2.4435 GHz, against
2.4458 GHz.

Without Rser the coil's parallel inductance is lower, and the output
susceptance at 2.44 GHz went from -0.21 to -2.48 mS, so the tank now
resonates above the band. The gain's peak still moved 2 MHz down, not up.
The loaded tank's Q is near 2 (11.2 mS against the 19 mS of 1.25 pF), so
its resonance moves the gain's peak little. A MIM of 10 um by 10 um across the tank brought
the susceptance back to -0.16 mS, but moved the peak to 2.4228 GHz and the
gain to 17.99 dB, outside the 10 MHz and 0.1 dB that we tuned to, so the
variant has no added MIM.
