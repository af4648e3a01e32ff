caustab mode change with a tone
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
.param first=0.3u hold=1u edge=1n
.csparam stop={first+2*hold}
VDD vdd 0 {vdd}

* TONE
* -30 dBm available from the 50 ohm differential source at 2.44 GHz.
.param pin=-30
.param tone={0.5*sqrt(8*50*1e-3*pow(10,pin/10))}
VEP emfp 0 dc 0 sin(0 {tone} 2.44e9)
VEN emfn 0 dc 0 sin(0 {-tone} 2.44e9)

* MODE STEPS
VMODE modein 0 pwl(0 {vdd} {first} {vdd} {first+edge} 0 {first+hold} 0
+ {first+hold+edge} {vdd})
XTONE vdd 0 modein emfp emfn inp inn outp outn lna_fixture

.save v(modein) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Sixteen steps a period, so that every period holds whole samples for the
* envelope. Trapezoidal integration keeps the tone's amplitude.
tran 25.6148p $&stop 0 25.6148p
let mode = v(modein)
let vout = v(outp)-v(outn)
linearize mode vout
wrdata tone.dat mode vout
.endc
.end
