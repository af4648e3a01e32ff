caustab mode-change bench
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
.param first=2u hold=3u edge=1n
.csparam stop={first+2*hold}
VDD vdd 0 {vdd}

* MODE STEPS
* High to low at FIRST, back to high HOLD later, through the fixture's 1 kohm.
* The input is terminated by the source resistors and carries no tone.
VMODE modein 0 pwl(0 {vdd} {first} {vdd} {first+edge} 0 {first+hold} 0
+ {first+hold+edge} {vdd})
XMODE vdd 0 modein 0 0 inp inn outp outn lna_fixture

.save v(modein) i(VDD) v(xmode.xlna.xdut.vcas) v(xmode.xlna.xdut.vcon)
+ v(xmode.xlna.xdut.vstr)

* KLU settles to the same 1e-6 us as SPARSE in two thirds of the time.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 5 ns ceiling resolves the follower's recovery, and the edges
* add their own breakpoints.
tran 1n $&stop 0 5n
let mode = v(modein)
let idd = -i(VDD)
let vcas = v(xmode.xlna.xdut.vcas)
let vcon = v(xmode.xlna.xdut.vcon)
let vstr = v(xmode.xlna.xdut.vstr)
wrdata mode.dat mode idd vcas vcon vstr
.endc
.end
