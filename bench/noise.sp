caustab noise bench
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
VDD vdd 0 {vdd}

* HIGH AND LOW RANGE
* The source resistors inside lna_fixture carry no temp= and stay at the
* circuit temperature, and the noise factor is rescaled to 290 K afterwards.
VEP emfp 0 dc 0 ac 0.5
VEN emfn 0 dc 0 ac 0.5 180
XHI vdd 0 vdd emfp emfn hinp hinn houtp houtn lna_fixture
XLO vdd 0 0 emfp emfn linp linn loutp loutn lna_fixture

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* The last field keeps each device's share, which gives the source's.
noise v(houtp,houtn) VEP lin 9 2.40e9 2.48e9 1
setplot previous
let onoise_total = onoise_spectrum
let onoise_source = onoise_r.xhi.rsp + onoise_r.xhi.rsn
wrdata noise_hi.dat onoise_total onoise_source

noise v(loutp,loutn) VEP lin 9 2.40e9 2.48e9 1
setplot previous
let onoise_total = onoise_spectrum
let onoise_source = onoise_r.xlo.rsp + onoise_r.xlo.rsn
wrdata noise_lo.dat onoise_total onoise_source
.endc
.end
