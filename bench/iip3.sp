caustab two-tone bench
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
VDD vdd 0 {vdd}

* TWO TONES
* 2.440 and 2.450 GHz at -40 dBm available each from the 50 ohm
* differential source: 6.325 mV of differential EMF a tone, split over
* the two sides. -40 dBm sits 26 dB under the IIP3 limit, where a cubic
* compresses the tones by less than 0.1 dB.
.param tone=3.1623m
VEP1 emfp tp sin(0 {tone} 2.440e9)
VEP2 tp 0 sin(0 {tone} 2.450e9)
VEN1 emfn tn sin(0 {-tone} 2.440e9)
VEN2 tn 0 sin(0 {-tone} 2.450e9)
VMODE modein 0 {vdd}
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.save v(outp) v(outn)

* Trapezoidal at 4 ps reads within 0.002 dB of a 1 ps run. Gear at 4 ps
* damps the tones unevenly and reads 0.15 dB low, so it is not used here.
.option reltol=1e-5 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HIGH RANGE
* 100 ns after 20 ns of settling holds one period of the 10 MHz spacing.
tran 2p 120n 20n 4p
let vout = v(outp)-v(outn)
linearize vout
wrdata tones.dat vout

* LOW RANGE
* The input stage sets the IIP3 in both ranges, while the output is 9 dB
* smaller here, so the tones are raised to -30 dBm each to keep the
* products as far above the numerical floor.
alter VMODE dc=0
alter @VEP1[sin] = [ 0 10m 2.440e9 ]
alter @VEP2[sin] = [ 0 10m 2.450e9 ]
alter @VEN1[sin] = [ 0 -10m 2.440e9 ]
alter @VEN2[sin] = [ 0 -10m 2.450e9 ]
tran 2p 120n 20n 4p
let vout = v(outp)-v(outn)
linearize vout
wrdata tones_lo.dat vout
.endc
.end
