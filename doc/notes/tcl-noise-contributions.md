# Per-device noise in ngspice

Our first noise probe gave only `onoise_spectrum` and `inoise_spectrum` in
the `noise1` plot, so the share of the source resistors could not be read.

ngspice stores the contribution of every device (`onoise_<name>`, plus
`_thermal` and `_1overf` parts) only when the `.noise` line has its last
field, the points per summary, set to a non-zero value:

    noise v(out) vin lin 6 2e9 3e9 1

Without `set sqrnoise` the densities are written in V/sqrt(Hz), and `nf`
expects V^2/Hz. The `noise` command leaves the integrated plot current, so `setplot previous`
is needed before the densities are read. A resistor inside a subcircuit is
named with its path (`onoise_r.x1.rsrc`), and such names work in `let`.

We also confirmed the temperature finding of the design review. In a -40 C
run a resistor with `temp=16.85` produced the noise of 317 K (16.85 C plus
the 27 C nominal temperature), 1.36 times that of its neighbour at the
circuit temperature of 233 K. The source resistors therefore carry no
`temp=` and `measure.tcl nf` rescales to 290 K.
