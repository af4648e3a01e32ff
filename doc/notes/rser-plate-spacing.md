# Rser terminal plates too close for the wide-metal rule

The Metal1, Metal2 and Metal3 plates on the two terminal bars of a Rser
unit were first drawn at the kit's minimum space (0.18, 0.21 and 0.21 um),
both across the unit's body and between neighbouring units. The kit's
deck in `signoff run signoff/core.toml` passed, but `make layout-rules`
failed: the plates are wider than 0.3 um (Metal1) and 0.39 um (Metal2 and
Metal3) over more than 1 um of run, so they need 0.22 and 0.24 um.

Fix: the plates and islands in core.tcl start 0.115 to 0.12 um from the
unit's centre line and the Metal3 islands end 1.67 um from it, which gives
0.23 and 0.24 um. The via counts are unchanged.
