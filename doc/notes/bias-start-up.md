# Bias: start-up and a false operating point

Two wrong states were met while adding the cascodes to bias_gm.

- With the cascode gate made by a diode on a resistor fed from the loop, and
  the unit device not cascoded, the loop came up at 15 uA instead of 46 uA.
  At low current the resistor drop was too small to keep the K-device out of
  triode, so a second crossing of the loop-gain curve existed.
- With the start-up branch sensing vn and injecting from pg into vn, the
  loop stayed at zero current. The injected charge raised vn and released
  the start-up before vcb existed, and with vcb at zero both cascodes were
  off.

Fix: the unit device is cascoded as well, which removes the second crossing
(checked on the open loop from 1 to 150 uA at tt). The start-up now senses
vcb and pulls pg towards VSS until vcb is up. Every corner run reaches its
final supply current within 2% by the end of the 10 us ramp.
