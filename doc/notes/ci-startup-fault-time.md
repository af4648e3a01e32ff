# CI over its budget from the start-up fault's stuck run

CI on a clean clone took 1859 s (30.98 minutes), over the 30 minutes of its
budget, against 1498 s for the run before it. The critical path was the
planted start-up fault: its rerun of the startup_current row took 1065 s,
nearly all of it the ss_cold transient (-40 C, 1.08 V), where the loop sits
near zero current and ngspice needs many Newton iterations for each 1 ns
step.

Cause: with SPARSE, the stuck circuit took 68.6 k transient iterations for
the first 20 us of the ramp, against 43.5 k for a healthy start at the same
corner (`signoff sim signoff/caustab.toml startup --corner ss_cold
--samples 0` with the bench cut to 20 us and `rusage all`, on a copy with
the fault applied and on one without). The time per iteration (about 4 ms)
was the same.

Fix: `.options klu` in the start-up deck alone. With KLU the stuck run took
43.4 k iterations for the same 20 us, and the full 60 us run at ss_cold
took 542 s, where it had taken 1065 s in CI. The healthy start reads
2.9109 us and 6.864149 mA at ss_cold (SPARSE: 2.9099 us and 6.864149 mA)
and 0.036 us at tt (SPARSE: 0), each from the same command on an unpatched
copy. The ac, iip3 and other decks keep SPARSE: known traps say KLU
breaks .noise, and KLU saved only 5% on the iip3 run at tt (367 s against
387 s). The start-up figures in runs/corners.md were recorded with SPARSE.
