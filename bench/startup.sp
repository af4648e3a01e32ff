caustab start-up bench
* Schematic cells that a drawn cell's own configuration does not list.
* Where they are listed, signoff supplies them and drops these copies.
.include $ROOT/build/xschem/bias_gm.spice
.include $ROOT/build/xschem/bias_dist.spice
.include $ROOT/build/xschem/tank_trim.spice
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
* KLU in place of SPARSE: a loop stuck near zero current (the start-up
* fault at ss_cold, -40 C) needs 43 k Newton iterations for the first 20 us
* with KLU against 69 k with SPARSE, which halves that run; a healthy start
* moves by 0.001 us. Not for .noise (KLU breaks it), so only in this deck.
.options klu

* SUPPLY RAMP
VDD vdd 0 pwl(0 0 10u {vdd})
XHI vdd 0 vdd 0 0 inp inn outp outn lna_fixture

.save v(vdd) i(VDD) v(xhi.xlna.xdut.xbgm.ps)

* TIME STEP
* Over the last 2 us, where the ripple is read, a bias loop ringing near
* 100 MHz must be resolved. From 58 us this idle 113 MHz sine on its own
* 1 ohm and 1 nF holds the step under 1 ns through ngspice's truncation-
* error control; the deck prints the largest step in that window. A pulse
* whose breakpoints forced the step cost four minutes more a run. Elsewhere
* the step is held to 20 ns and shortened where the circuit moves. A 50 MHz
* sine held nothing, since 20 ns steps sample it at one phase; 113 MHz is
* no multiple of 50 MHz.
VCLOCK clock 0 sin(0 1 113e6 58u)
RCLOCK clock slow 1
CCLOCK slow 0 1n

.control
set num_threads=1
tran 1n 60u 0 20n

* STEP IN THE RIPPLE WINDOW
let points = length(time)
let later = time[1,points-1]
let earlier = time[0,points-2]
let step = later - earlier
let window = earlier ge 58u
let step_ns = vecmax(step * window) * 1e9
print step_ns

* SETTLING
let idd = -i(VDD)
meas tran idd_final avg idd from=55u to=60u
let idd_error = abs(idd - idd_final) / idd_final
meas tran settle_end when idd_error=0.02 cross=last
* A current already inside the band when the ramp ends counts as settled
* at the end of the ramp.
let settle_us = (settle_end - 10u) * 1e6
if settle_us < 0
  let settle_us = 0
end
let idd_ma = idd_final * 1e3
print settle_us idd_ma

* BIAS RIPPLE
* The drop across the source degeneration of one bias_gm mirror output is
* its current times a fixed resistor, so its peak-to-peak over the last
* 2 us, as a share of its mean, is the current's ripple.
let mirror_drop = v(vdd) - v(xhi.xlna.xdut.xbgm.ps)
meas tran mirror_mean avg mirror_drop from=58u to=60u
meas tran mirror_max max mirror_drop from=58u to=60u
meas tran mirror_min min mirror_drop from=58u to=60u
let ripple_pct = (mirror_max - mirror_min) / mirror_mean * 100
print ripple_pct

* RAMP WAVEFORM
* Supply and its current every 100 ns, interpolated onto a plot of their own
* so that the file stays small, for the datasheet.
set ramp = $curplot
setplot new
compose time start=0 stop=60u step=100n
setscale time
let vdd = interpolate({$ramp}.vdd)
let idd = interpolate({$ramp}.idd)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vdd idd
.endc
.end
