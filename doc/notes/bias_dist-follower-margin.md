# bias_dist: follower phase margin on the extracted cell

The follower bench, run through a copy of signoff/caustab.toml that
takes bias_dist from its layout, gave 88.4 degrees at tt against
94.1 degrees with the schematic cell. In copies of that run with one
net's wiring capacitors removed, fd alone brought 6.5 degrees back. The
first draw gave fd 29.5 fF, 8.1 fF of it to vrep, whose track lay beside
fd's over about 80 um. fd is the follower's drain and sets the loop's
second pole.

Fix, in three steps:

- The sinks M20 and M21 (with M17 between them) moved to the end of
  their row next to the follower, and R4 takes fd at its end nearer the
  follower, so fd's track shrank from about 120 um to 75 um.
- The tracks were reordered so that fd, vrep and vpass lie between quiet
  nets (vss, vref, pd, vcas), and fd has an empty slot on either side.
- M17's drain faces away from M21's, which parts the vrep and fd risers.

fd now carries 20.8 fF, 1.6 fF of it to vrep. The phase margin is 91.2,
88.5 and 85.6 degrees at tt, ss_cold and ff_hot_lowv, against 94.1, 93.0
and 86.9 degrees with the schematic cell, well above the 60 degrees of
the follower_pm row. The rest is in the devices' own drain and gate
capacitance and the length the follower needs to reach its sinks.
