* LUMPED COIL MODELS
* The coils are off the drawn core. Each series loss is set for its Q at
* 2.44 GHz (R = w0 L / Q with w0 = 1.5331e10 rad/s), so the Q holds in the
* band only.

* GATE COIL
.subckt gate_coil a b
.param lcoil=7.8n qcoil=10
L1 a 1 {lcoil}
R1 1 b {1.5331e10*lcoil/qcoil}
.ends gate_coil

* SOURCE COIL
.subckt source_coil a b
.param lcoil=0.11n qcoil=10
L1 a 1 {lcoil}
R1 1 b {1.5331e10*lcoil/qcoil}
.ends source_coil

* LOAD COIL
* Two coupled 1.0 nH halves with k = 0.5 make 3.0 nH between the ends, and
* only 0.5 nH a half for the common mode. L1 is written from its outer end so
* that a differential current runs into both dotted ends.
.subckt load_coil ct lp ln
.param lhalf=1.0n kcouple=0.5 qcoil=11
L1 1 ct {lhalf}
R1 1 lp {1.5331e10*2*lhalf*(1+kcouple)/(2*qcoil)}
L2 ct 2 {lhalf}
R2 2 ln {1.5331e10*2*lhalf*(1+kcouple)/(2*qcoil)}
K12 L1 L2 {kcouple}
.ends load_coil
