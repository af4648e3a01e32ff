# Core gain row held to the schematic

The gain row of the core's own configuration failed as "met on the
schematic" although its runs simulated the extracted core. We had listed
bias_gm, bias_dist and tank_trim in that configuration with no layout, and
in a configuration of kind analog a listed cell without layout holds every
row whose bench reaches it to the schematic. We had taken this for a fault
of signoff and kept a 'tool:' row for it.

The fix is in our configuration. signoff/core.toml lists only the drawn core
and the leaf cells under it (input_pair, cascode_unit, runit), which LVS
needs, and bench/ac.sp includes build/xschem/bias_gm.spice,
bias_dist.spice and tank_trim.spice ahead of the top level. In
signoff/caustab.toml, where those cells are listed, signoff drops the deck's
copies and supplies its own, so the same deck serves both.

`signoff run signoff/core.toml --only spec -v` then judged the row on the
extracted core: 17.556 dB at ff_hot_lowv, 17.556 to 17.834 dB over its
three corners. The 'tool:' row was removed from signoff/pending.
