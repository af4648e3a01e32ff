caustab ac bench
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
VDD vdd 0 {vdd}

* HIGH AND LOW RANGE
VEP emfp 0 dc 0 ac 0.5
VEN emfn 0 dc 0 ac 0.5 180
XHI vdd 0 vdd emfp emfn hinp hinn houtp houtn lna_fixture
XLO vdd 0 0 emfp emfn linp linn loutp loutn lna_fixture

.save v(emfp) v(emfn) v(hinp) v(hinn) v(houtp) v(houtn) v(linp) v(linn) v(loutp) v(loutn)

.control
set num_threads=1
ac lin 81 2.40e9 2.48e9

* GAIN
let vinhi = v(hinp)-v(hinn)
let vinlo = v(linp)-v(linn)
let ghi = db((v(houtp)-v(houtn))/vinhi)
let glo = db((v(loutp)-v(loutn))/vinlo)
meas ac gain_hi_db find ghi at=2.44e9
meas ac gain_lo_db find glo at=2.44e9
let step_db = gain_hi_db - gain_lo_db
print step_db

* IMBALANCE
let ghp = db(v(houtp)/v(hinp))
let ghn = db(v(houtn)/v(hinn))
meas ac gain_p_db find ghp at=2.44e9
meas ac gain_n_db find ghn at=2.44e9
let imbalance_db = abs(gain_p_db - gain_n_db)
print imbalance_db

* INPUT IMPEDANCE
* Port current from the drop across the two source resistors.
let zinhi = vinhi / ((v(emfp)-v(hinp)-(v(emfn)-v(hinn)))/50)
let zinlo = vinlo / ((v(emfp)-v(linp)-(v(emfn)-v(linn)))/50)
let zin_re = real(zinhi)
let zin_im = imag(zinhi)
set wr_singlescale
set wr_vecnames
wrdata zin_hi.dat zin_re zin_im
let zin_re = real(zinlo)
let zin_im = imag(zinlo)
wrdata zin_lo.dat zin_re zin_im
.endc
.end
