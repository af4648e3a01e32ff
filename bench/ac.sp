caustab ac bench
* Schematic cells that the core's own configuration does not list. Where
* they are listed, signoff supplies them and drops these copies.
.include $ROOT/build/xschem/bias_gm.spice
.include $ROOT/build/xschem/bias_dist.spice
.include $ROOT/build/xschem/tank_trim.spice
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
VDD vdd 0 {vdd}

* ONE PART, BOTH RANGES
* Every subcircuit instance draws its own mismatch, so the two ranges are
* taken from one instance with MODE altered between the analyses.
VEP emfp 0 dc 0 ac 0.5
VEN emfn 0 dc 0 ac 0.5 180
VMODE modein 0 {vdd}
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

* OUTPUT ADMITTANCE DRIVE
* Off until the source is silenced; 1 A differential into the outputs.
IOP 0 outp dc 0 ac 0
ION 0 outn dc 0 ac 0 180

.save v(emfp) v(emfn) v(inp) v(inn) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HIGH RANGE
ac lin 81 2.40e9 2.48e9
let vin = v(inp)-v(inn)
let gain = db((v(outp)-v(outn))/vin)
meas ac gain_hi_db find gain at=2.44e9
let gain_p = db(v(outp)/v(inp))
let gain_n = db(v(outn)/v(inn))
meas ac gain_p_db find gain_p at=2.44e9
meas ac gain_n_db find gain_n at=2.44e9
let imbalance_db = abs(gain_p_db - gain_n_db)
print imbalance_db
* Port current from the drop across the two source resistors.
let zin = vin / ((v(emfp)-v(inp)-(v(emfn)-v(inn)))/50)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata zin_hi.dat zin_re zin_im

* HIGH-RANGE PEAK
* A parabola through the largest point and its neighbours, on a 10 MHz grid.
* The sweep is kept in gain_hi.dat for the datasheet.
ac lin 201 1.6e9 3.6e9
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
wrdata gain_hi.dat gain
let top = vecmax(gain)
let k = vecmax(vector(length(gain)) * (gain ge top))
let curve = (gain[k-1] - 2*gain[k] + gain[k+1])
let offset = 0.5 * (gain[k-1] - gain[k+1]) / curve
let peak_hi_ghz = real(frequency[k] + offset*(frequency[1]-frequency[0])) / 1e9
print peak_hi_ghz

* HIGH-RANGE OUTPUT ADMITTANCE
* Input terminated by the source resistors. A positive susceptance means
* the tank resonates below 2.44 GHz.
alter @VEP[acmag]=0
alter @VEN[acmag]=0
alter @IOP[acmag]=0.5
alter @ION[acmag]=0.5
ac lin 1 2.44e9 2.44e9
let yout = 0.5 / (v(outp)-v(outn))
let gout_hi_ms = real(yout) * 1e3
let bout_hi_ms = imag(yout) * 1e3
print gout_hi_ms bout_hi_ms
alter @VEP[acmag]=0.5
alter @VEN[acmag]=0.5
alter @IOP[acmag]=0
alter @ION[acmag]=0

* LOW RANGE
alter VMODE dc=0
ac lin 81 2.40e9 2.48e9
let vin = v(inp)-v(inn)
let gain = db((v(outp)-v(outn))/vin)
meas ac gain_lo_db find gain at=2.44e9
let step_db = ac1.gain_hi_db - gain_lo_db
print step_db
let zin = vin / ((v(emfp)-v(inp)-(v(emfn)-v(inn)))/50)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata zin_lo.dat zin_re zin_im

* LOW-RANGE PEAK
ac lin 201 1.6e9 3.6e9
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
wrdata gain_lo.dat gain
let top = vecmax(gain)
let k = vecmax(vector(length(gain)) * (gain ge top))
let curve = (gain[k-1] - 2*gain[k] + gain[k+1])
let offset = 0.5 * (gain[k-1] - gain[k+1]) / curve
let peak_lo_ghz = real(frequency[k] + offset*(frequency[1]-frequency[0])) / 1e9
print peak_lo_ghz

* LOW-RANGE OUTPUT ADMITTANCE
alter @VEP[acmag]=0
alter @VEN[acmag]=0
alter @IOP[acmag]=0.5
alter @ION[acmag]=0.5
ac lin 1 2.44e9 2.44e9
let yout = 0.5 / (v(outp)-v(outn))
let gout_lo_ms = real(yout) * 1e3
let bout_lo_ms = imag(yout) * 1e3
print gout_lo_ms bout_lo_ms

* RANGE DIFFERENCE
* The trim exists to make this small. The step barely moves with it.
let bout_step_ms = abs(bout_lo_ms - ac3.bout_hi_ms)
print bout_step_ms
.endc
.end
