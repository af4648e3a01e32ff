# Bias: supply dependence of the beta multiplier

The first bias_gm was a plain beta multiplier with its two NMOS devices
built from the input-device finger. Its loop current moved from 44 to
54 uA between 1.08 and 1.32 V at tt, which is about 0.3 dB of gain on its
own. Longer PMOS mirrors (1 um and 4 um) changed almost nothing. An ideal
fixed gate on a cascode over the K-device cut the change to a few percent,
so the cause was the DIBL of the 0.13 um K-device, whose drain takes the
whole supply change. Because IR across REXT is only about 0.1 V, a few
millivolts of threshold shift move the current by several percent.

Fix: both NMOS devices have cascodes on one gate line (vcb), and the unit
device takes its gate from the top of its own cascode. The two devices then
sit at nearly the same drain voltage (about 0.15 V), so their DIBL cancels
instead of having to be suppressed. The loop current now moves from 44.9 to
46.4 uA over the supply range at tt, and the core current from 3.32 to
3.48 mA.

The sizes above are those of the first-cut bias. The note on the second
bias architecture gives the present ones.
