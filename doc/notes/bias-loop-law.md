# Bias: temperature law of a low-density loop

Splitting the loop's unit device into many fingers at low current density
changes what the beta multiplier holds. At about 2 uA a finger the devices
are in weak inversion and the loop current is close to PTAT, so the input
device's current rose faster than its constant-gm value. On the schematic
core the high-range gain of ff parts rose by 0.9 to 1.2 dB from -40 to 85 C
in the first trials.

A K device longer than the unit device adds its threshold difference to
V(REXT). That difference grows only slowly with temperature, so it pulls
the temperature slope down, and it is larger at ss than at ff, so slow
parts draw a little more current. On the extracted core, with 32 unit
fingers, K devices of 0.16 to 0.22 um gave 1.15 to 0.81 dB of high-range
spread over the 45 corner points. The shorter ones left the cold ff corners
low, and on the schematic core lengths of 0.26 um and more made ss parts too
strong. With twelve unit fingers at 7.5 uA and a 0.2 um K device of about
3.2 times the unit's W/L, the high-range gain spans 0.61 dB over every
corner, supply and temperature, and 0.22 dB or less over temperature at
each process corner.

Note that the law depends on the unit device's density. A loop of eight
fingers at the same current gave 0.54 dB of spread but too much mismatch,
see bias-replica-mismatch.md.
