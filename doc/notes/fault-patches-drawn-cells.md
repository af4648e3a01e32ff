# Patches that stopped applying once the cells were drawn

Two patches that a copy of the project applies stopped applying in this
issue.

- The planted start-up fault changed one net label of bias_gm's schematic.
  After the schematic was redrawn with wires, its hunk no longer matched
  and the fault check of signoff/caustab.toml failed with "patch exited
  with 1". With bias_gm drawn, a schematic-only change would no longer
  reach the simulation in any case, since signoff simulates the extracted
  layout. The fault is now planted in layout/bias_gm.tcl (the start-up
  pull-down's drain routed to vn instead of pg) and built with `make
  layout`; the startup_current row reads 0.012 mA at ss_cold with it.
- runs/plain-shunt.patch, the bench variant of the sheet-resistance sweep,
  carried the tank MIM's comment and size as trailing context. The tank's
  retune for the drawn trim changed both, and `make rsh-sweep` stopped at
  its patch step. The context is now the comment as it stands, and the
  patch no longer names the tank's size.

We checked every fault patch and the variant with `patch --dry-run` after
the last change to the files that they touch. CI applies the fault patches
on every run, while the variant is applied only by `make rsh-sweep`, so a
stale variant shows only there.
