caustab power bench
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2

* SUPPLY RAMP
* Power is read after the bias has started from a 10 us ramp, never from
* an operating point alone.
VDD vdd 0 pwl(0 0 10u {vdd})
XHI vdd 0 vdd 0 0 inp inn outp outn lna_fixture

.save v(vdd) i(VDD)

.control
set num_threads=1
tran 10n 30u 0 20n
let idd = -i(VDD)
meas tran idd_avg avg idd from=25u to=30u
let power_mw = idd_avg * v(vdd)[length(v(vdd))-1] * 1e3
print power_mw
.endc
.end
