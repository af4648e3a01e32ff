caustab trim node under a large tone
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
.param pin=-6
.param tone={0.5*sqrt(8*50*1e-3*pow(10,pin/10))}
VDD vdd 0 {vdd}

* SINGLE TONE, HIGH RANGE
* PIN is the available power from the 50 ohm differential source, in dBm.
VEP emfp 0 dc 0 sin(0 {tone} 2.44e9 1n)
VEN emfn 0 dc 0 sin(0 {-tone} 2.44e9 1n)
XHI vdd 0 vdd emfp emfn inp inn outp outn lna_fixture

.save v(xhi.xlna.xdut.xtrim.tp) v(xhi.xlna.xdut.xtrim.tn) v(outp) v(outn)

.control
set num_threads=1
tran 8p 100n 0 8p
let tp = v(xhi.xlna.xdut.xtrim.tp)
let tn = v(xhi.xlna.xdut.xtrim.tn)
let vout = v(outp)-v(outn)
meas tran tp_mean avg tp from=80n to=100n
meas tran tn_mean avg tn from=80n to=100n
meas tran tp_early avg tp from=20n to=40n
meas tran tp_min min tp from=80n to=100n
meas tran tp_max max tp from=80n to=100n
meas tran out_pp pp vout from=80n to=100n
.endc
.end
