# Core: first cut short of gain

The first cut followed the hand budget: 360 um input devices at 3.2 mA a
half, a 0.18 nH source coil and an 8.0 nH gate coil. At tt with an ideal
stand-in bias it gave 16.6 dB and a differential input resistance of 61 ohm
instead of 50.

Two things differ from the hand formula Rin = wT Ls + Rloss. The input
device's Cgd is close to half of its Cgg on this kit (0.19 of 0.42 pF at
360 um), and its feedback through the cascode node adds to the real part of
the input. The cascode node also takes part of the signal current into its
own capacitance. Smaller cascode units did not help, because their higher
Vgs took headroom and their lower gm lost as much as the capacitance saved.

Fix: the source coil was cut to 0.11 nH, which brings the input to 50 ohm
and raises Gm with it, and the core current was raised to about 3.6 mA a
half, since Gd rises nearly in proportion to current here. The gate coil is
7.8 nH and the tank MIM 26 um square. With the stand-in bias this gave
18.6 dB, -21 dB S11 and 8.7 mW at tt. Note that the smaller source coil
makes the source strap of the drawn core count for more.
