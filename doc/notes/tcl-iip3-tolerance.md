# Two-tone transient and Newton tolerance

We checked the `iip3` measurement against an ngspice transient of a known
cubic (`tests/cases/cubic.cir`, -40 dBm tones, intercept -14 dBm). With the
default tolerances and a 5 ps step the intercept read -14.007 dBm, while the
exact value for this drive is -14.033 dBm.

The cause is the Newton convergence test. With the default `reltol=1e-3`
the output carries errors of about 1e-5 V at each time point. The
third-order products are only 1.6e-4 V here, so they come out 0.6% low.
The error grows as the products fall further below the tones.

The fix is to tighten the tolerances of the two-tone deck. For the cubic,

    .options reltol=1e-6 vntol=1e-10 abstol=1e-15

reads -14.033 dBm at a 5 ps step. On the whole LNA these settings stop with
'timestep too small' at the start of the run, and reltol=1e-5 with
vntol=1e-9 was checked there against 1 ps runs instead (see the note on the
two-tone bench's integration method). A 1 ps step
with default tolerances also converges, but costs five times the points.

The window must also hold whole periods of both F2 - F1 and F1, and its
edges must be sample times of the `linearize` grid, which starts at the
transient start time. `measure.tcl` refuses any other window.
