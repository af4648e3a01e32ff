# CI at an hour after the follower and the model bench

CI on a clean clone failed after 3622 s. Two causes:

- The operating point. Without a start point for the follower's nodes
  (note: operating point of the follower at the hot slow corner), ngspice
  fell back to gmin and source stepping at ss_hot_fastpass and at the cold
  points of ss_cold. The ac runs there took up to 264 s each instead of
  seconds, and the ac bench runs 106 times in CI (45 corner points, 70
  mismatch samples less the shared ones, and the step fault's 45). The
  model bench refused the stepping at ss_hot_fastpass, which failed the
  model row.
- The start-up transient. With the follower, the start-up bench's 60 us at
  a forced 1 ns step took 621 to 827 s a run, and CI runs it ten times,
  five for the start-up row and five for the planted start-up fault.

## Fix

The start point is in bench/fixture.sp. In a full `signoff run
signoff/caustab.toml` on 8 cores after it, the 152 ac and noise runs took
703 s together, the spec check 1379 s.

The start-up deck forces the 1 ns step only over the last 2 us, where the
ripple is read, with the idle clock of the bias bench (note: bias testbench,
forcing a 1 ns step over the ripple window), and holds the step to 20 ns
elsewhere. `signoff sim signoff/caustab.toml startup` on a copy, one run at
a time beside one other:

| corner | step | settling (us) | current (mA) | ripple (%) | time (s) |
|---|---|---|---|---|---|
| ss_cold | 1 ns all through | 1.1588 | 6.869 | 0 | 801 |
| ss_cold | 20 ns, 0.392 ns in the window | 1.1592 | 6.869 | 0 | 304 |
| tt | 20 ns, 0.392 ns in the window | 0 | 7.943 | 0 | 286 |

The deck prints step_ns, the largest step in the ripple window, so that a
step that the clock did not hold shows in the run.
