# Model gain against the whole circuit

At tt the model's gain, 20 log10(Gd |Z_L|), reads 17.782 dB high and
9.264 dB low, against 17.821 and 9.305 dB for the whole circuit, so it is
about 0.04 dB low in both ranges.

Norton's theorem makes Gd Z_L equal to the gain exactly when both are
referred to the same input. The whole circuit's gain is referred to the
port voltage with the outputs loaded, while Gd is referred to the port
voltage with the outputs held at AC ground. The reverse feedback through
the cascodes and the input devices' Cgd moves the port voltage between the
two states (the same path that the note on the step across the passive
corners found), so the two differ by that small ratio. The 0.04 dB is well
inside the 0.3 dB of the model row, and we leave Gd as the specification
defines it.
