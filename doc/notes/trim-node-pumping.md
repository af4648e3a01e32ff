# Trim node pumped by large outputs

In the high range the trim switch of tank_trim is off, and the node between
the trim MIM and the switch had no DC path. Once the output swing took that
node more than a threshold below VSS, the switch conducted on the negative
peaks and charged the node upwards, where it stayed until leakage drained
it. A single tone of -6 dBm at 2.44 GHz, high range, tt, pumped it to
+0.30 V. A resistor to VSS alone left it at +0.21 V (20 um of rhigh) and
+0.23 V (40 um), because the switch still conducted on each negative peak.

## Fix

Each switched node goes through 20 um of rhigh (about 55 kohm) to vcon. In
the high range vcon sits at the cascode level, so the node rests near
0.94 V and its swing stays above VSS. In the low range vcon is at VSS and the
switch is on, so no current flows and the low range's Q is untouched. In the
high range the resistor appears across the tank, through the trim MIM, as
about 90 kohm a side.

With a single tone at tt, high range (`signoff sim runs/trim-pump.toml
trim_pump --corner tt --at pin=-10,-6`, 100 ns at 8 ps, mean over the last
20 ns) the node's mean stayed at 0.939 V at -10 dBm and at -6 dBm, and its
lowest value was 0.356 V at -6 dBm. At -6 dBm the node reaches 1.50 V,
which the maximum input of the datasheet must take into account together
with the output's own swing. The figures before the fix came from the same
deck with the earlier trim, run outside the project.
