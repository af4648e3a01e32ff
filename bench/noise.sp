caustab noise bench
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
VDD vdd 0 {vdd}

* ONE PART, BOTH RANGES
* The source resistors inside lna_fixture carry no temp= and stay at the
* circuit temperature, and the noise factor is rescaled to 290 K afterwards.
VEP emfp 0 dc 0 ac 0.5
VEN emfn 0 dc 0 ac 0.5 180
VMODE modein 0 {vdd}
XLNA vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* HIGH RANGE
* The last field keeps each device's share, which gives the source's.
noise v(outp,outn) VEP lin 9 2.40e9 2.48e9 1
setplot previous
let onoise_total = onoise_spectrum
let onoise_source = onoise_r.xlna.rsp + onoise_r.xlna.rsn
wrdata noise_hi.dat onoise_total onoise_source

* LOW RANGE
alter VMODE dc=0
noise v(outp,outn) VEP lin 9 2.40e9 2.48e9 1
setplot previous
let onoise_total = onoise_spectrum
let onoise_source = onoise_r.xlna.rsp + onoise_r.xlna.rsn
wrdata noise_lo.dat onoise_total onoise_source
.endc
.end
