# Operating point of the follower at the hot slow corner

After the cascode-line follower went into bias_dist, the model bench failed
at ss_hot_fastpass (ss, res and cap bcs, 85 C, 1.32 V): ngspice's dynamic
and true gmin stepping both failed on the operating point, source stepping
then found it, and the bench refuses a run that warns of a failed stepping.
The fixture's start point held the bias cells' nodes but none of the six
new ones, the replica vrep, the followers' drain fd, the level shift vshift
and nshift, the pass gate vpass and the reference vref, which all sit
behind high impedances and started from zero.

## Fix

bench/fixture.sp sets those six nodes near their running values, vpass and
vshift below VDD since they hang from it. A plain .op deck of the whole
fixture at the five corners, run by hand in a scratch folder, then
converged without any stepping at each, in 1.8 s at ss_hot_fastpass against
29 s before, and to the same point to 0.1 uV (vcas 0.9784 V, vpass 0.8647 V,
fd 0.4885 V). Start-up itself is judged by the start-up bench, which ramps
the supply from zero and takes no start point.
