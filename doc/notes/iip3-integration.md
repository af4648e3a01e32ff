# Two-tone bench: integration method

The first two-tone runs used Gear integration, which the kit's MOS
transients often need. At the bench's 4 ps step it read the IIP3 0.15 dB
below a 1 ps run (-4.40 against -4.25 dBm at tt, with an ideal stand-in
bias used only while sizing the core),
because its numerical damping is not the same at the tones and at the
third-order products.

We run the bench with trapezoidal integration at a 4 ps step and
reltol=1e-5. It reads within 0.002 dB of the 1 ps run with either method
(-4.2485 against -4.247 dBm), at the same CPU time as Gear.
