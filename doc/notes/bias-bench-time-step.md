# Bias testbench: forcing a 1 ns step over the ripple window

The ripple of the bias loop must be read with a time step of at most 1 ns.
A tmax of 1 ns over the whole 50 us run took 28 s. A pulse source that
exists only to place breakpoints over the last 2 us keeps the rest of the
run at 20 ns.

The first attempt gave the pulse a zero width, and ngspice then takes the
width as TSTOP, so the pulse made no breakpoints and the step stayed at
20 ns. The testbench prints step_ns, the largest step inside the window,
which exposed it. With rise and fall of 0.9 ns and a width of 0.05 ns the
largest step is 0.39 ns and the run takes 18 to 22 s.
