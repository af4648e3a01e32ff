caustab two-tone bench, low range
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
VDD vdd 0 {vdd}
VMODE modein 0 0

* -30 dBm available a tone. The input stage sets the IIP3 in both ranges
* while the output is 9 dB smaller here, so the tones are 10 dB above the
* high range's to keep the products as far above the numerical floor. The
* range is set from the start: a low-range run that followed a high-range
* one in the same deck read up to 9 dB low.
.param tone=10m
.include $ROOT/bench/two_tone.sp
.end
