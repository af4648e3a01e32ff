caustab two-tone bench, high range
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
VDD vdd 0 {vdd}
VMODE modein 0 {vdd}

* -40 dBm available a tone: 6.325 mV of differential EMF, split over the
* two sides. It sits 26 dB under the IIP3 limit, where a cubic compresses
* the tones by less than 0.1 dB.
.param tone=3.1623m
.include $ROOT/bench/two_tone.sp
.end
