* TWO TONES
* 2.440 and 2.450 GHz of tone volts of EMF each on either side of the
* 50 ohm differential source, into the LNA whose MODE the deck sets.
VEP1 emfp tp sin(0 {tone} 2.440e9)
VEP2 tp 0 sin(0 {tone} 2.450e9)
VEN1 emfn tn sin(0 {-tone} 2.440e9)
VEN2 tn 0 sin(0 {-tone} 2.450e9)
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.save v(outp) v(outn)

* Trapezoidal at 4 ps reads within 0.002 dB of a 1 ps run. Gear at 4 ps
* damps the tones unevenly and reads 0.15 dB low, so it is not used here.
* KLU takes the same timepoints as SPARSE on the drawn cells' thousand
* devices and reads the same IIP3 to 1e-5 dB in 70% of the time.
.option reltol=1e-5 vntol=1e-9
.options klu

.control
set num_threads=1
* 100 ns after 20 ns of settling holds one period of the 10 MHz spacing.
tran 2p 120n 20n 4p
let vout = v(outp)-v(outn)
linearize vout
set wr_singlescale
set wr_vecnames
wrdata tones.dat vout
.endc
