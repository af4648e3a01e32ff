# Rser columns: outp shorted to outn

The first run of the redrawn array failed LVS with the ports outp and outn
shorted. The loop over the terminal plates in core.tcl used `b` for the
far end of each plate, which overwrote the column's output net held in the
same variable. The P columns then put the Via4 of their link to the
cascode drains on the outn bus instead of the outp bus.

Fix: the plate table uses `near` and `far`, and `signoff run
signoff/core.toml --only drc,lvs` passes.
