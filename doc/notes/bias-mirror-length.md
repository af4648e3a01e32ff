# Bias: short-channel mirror in the cascode gate generator

The NMOS mirror that turns ic into the current of the PMOS diode in
bias_dist first used 0.13 um devices. At about 2 uA/um they run in weak
inversion, where DIBL is strong, and the mirror with 0.2 V more drain
voltage on its output gave 4.9:1 at the PMOS output instead of 4:1. The
cascode node came out 60 mV higher than intended.

Fix: the two devices of that mirror are 1 um long. They are not replicas of
anything in the core, so their length is free.

The sizes above are those of the first-cut bias. The note on the second
bias architecture gives the present ones.
