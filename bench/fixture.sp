* BENCH FIXTURES
* lna_loaded is one caustab with its REXT pin and its mixer load.
* lna_fixture adds the 50 ohm differential source in front of it.

.subckt lna_loaded vdd vss modein inp inn outp outn
.param rext_value=1.24k

* BIAS START POINT
* Without a guess near the running state the operating point of the
* self-biased loop fails gmin and source stepping at the cold corners and
* falls back to a transient. Start-up itself is shown by the startup bench.
.nodeset v(xdut.xbgm.pg)={vdd-0.64} v(xdut.xbgm.vn)=0.43 v(xdut.xbgm.vcb)=0.64
.nodeset v(rext)=0.1 v(xdut.xbgm.d1)=0.2 v(xdut.xbgm.d2)=0.24
.nodeset v(xdut.ig)=0.53 v(xdut.ic)=0.43 v(xdut.vcas)=0.93 v(xdut.xbdist.pd)={vdd-0.36}
* The cascode line's follower: its replica, follower drain, level shift and
* pass gate. Without these the hot slow corner needs source stepping.
.nodeset v(xdut.xbdist.vref)=0.93 v(xdut.xbdist.vrep)=0.45 v(xdut.xbdist.fd)=0.45
.nodeset v(xdut.xbdist.vpass)={vdd-0.43} v(xdut.xbdist.vshift)={vdd-0.55}
.nodeset v(xdut.xbdist.nshift)=0.62

* DUT
XDUT inp inn outp outn mode rext vdd vss caustab
RMODE modein mode 1k

* REXT
* Precision resistor with the pad and board capacitance.
RREXT rext vss {rext_value}
CREXT rext vss 5p

* MIXER LOAD
* Each output drives the gates of four switch-quad devices, two for I and
* two for Q, with their channels at 0.6 V.
VMIX mix vss 0.6
XMXP1 mix outp mix vss sg13_lv_nmos w=10u l=0.13u ng=2
XMXP2 mix outp mix vss sg13_lv_nmos w=10u l=0.13u ng=2
XMXP3 mix outp mix vss sg13_lv_nmos w=10u l=0.13u ng=2
XMXP4 mix outp mix vss sg13_lv_nmos w=10u l=0.13u ng=2
XMXN1 mix outn mix vss sg13_lv_nmos w=10u l=0.13u ng=2
XMXN2 mix outn mix vss sg13_lv_nmos w=10u l=0.13u ng=2
XMXN3 mix outn mix vss sg13_lv_nmos w=10u l=0.13u ng=2
XMXN4 mix outn mix vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends lna_loaded

.subckt lna_fixture vdd vss modein emfp emfn inp inn outp outn
RSP emfp inp 25
RSN emfn inn 25
XLNA vdd vss modein inp inn outp outn lna_loaded
.ends lna_fixture
