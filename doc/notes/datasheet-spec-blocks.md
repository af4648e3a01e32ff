# Datasheet: a [[spec]] marker inside a string

The datasheet generator's first reader of the configuration split the text
at every `[[spec]]`. The locked limits' no_liberty string reads "its
[[spec]] rows judge it", so the first block was the tail of that string and
the corners after it, with no name, and the generator stopped with 'a
[[spec]] block has no name'.

Fix: a block starts only at a line that is the marker alone and ends at
the next line that starts with `[`. tests/datasheet.test keeps a limits
file with the marker inside a string.
