# CI at an hour after the follower and the model bench

CI on a clean clone failed after 3622 s. Two causes:

- The operating point. Without a start point for the follower's nodes
  (note: operating point of the follower at the hot slow corner), ngspice
  fell back to gmin and source stepping at ss_hot_fastpass and at the cold
  points of ss_cold. The ac runs there took up to 264 s each instead of
  seconds, and the ac bench runs 106 times in the spec check (the 45
  corner points and the mismatch samples) and 45 more for the step fault. The
  model bench refused the stepping at ss_hot_fastpass, which failed the
  model row.
- The start-up transient. With the follower, the start-up bench's 60 us at
  a forced 1 ns step took 621 to 827 s a run, and CI runs it ten times,
  five for the start-up row and five for the planted start-up fault.

## Fix

The start point is in bench/fixture.sp. In a full `signoff run
signoff/caustab.toml` on 8 cores after it, the 152 ac and noise runs took
703 s together, the spec check 1379 s.

The start-up deck holds the step to 20 ns, and under 1 ns only over the
last 2 us, where the ripple is read. The first fix did that with the idle
pulse of the bias bench (note: bias testbench, forcing a 1 ns step over the
ripple window), but its breakpoints still cost four minutes a run, and CI
on a clean clone, beside one other run on two cores, took 32 min 54 s
(spec 1261 s, faults 654 s). The deck now holds the window's step with an
idle 113 MHz sine on its own RC, through ngspice's truncation-error control.
A 50 MHz sine held nothing, since the 20 ns steps sampled it at one phase.
`signoff sim signoff/caustab.toml startup` on a copy, beside one to three
other runs:

| corner | step | settling (us) | current (mA) | ripple (%) | time (s) |
|---|---|---|---|---|---|
| ss_cold | 1 ns all through | 1.1588 | 6.869 | 0 | 801 |
| ss_cold | pulse, 0.392 ns in the window | 1.1592 | 6.869 | 0 | 304 |
| ss_cold | 20 ns, no window | 1.1592 | 6.869 | 0 | 45 |
| ss_cold | 50 MHz sine, 20 ns in the window | 1.1592 | 6.869 | 0 | 45 |
| ss_cold | 113 MHz sine, 0.883 ns in the window | 1.1592 | 6.869 | 0 | 114 |
| tt | 113 MHz sine, 0.802 ns in the window | 0 | 7.943 | 0 | 119 |
| ff_hot_lowv | 113 MHz sine, 0.825 ns in the window | 0 | 8.530 | 0 | 124 |
| ss_cold, planted start-up fault | 113 MHz sine, 0.795 ns in the window | stuck | 0.012 | 0.69 | 115 |

The deck prints step_ns, the largest step in the ripple window, so that a
step that the sine did not hold shows in the run.

After both fixes, `bash .ci/run` on a clean clone with an empty HOME, with
nothing else running, took 19 min 37 s: spec 922 s, faults 197 s.
