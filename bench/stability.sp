caustab stability bench
.include $ROOT/spice/coils.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/caustab.sp
.include $ROOT/bench/fixture.sp

.param vdd=1.2
VDD vdd 0 {vdd}

* TWO-PORT DRIVES
* Each copy is driven by an AC current at one port, the other port left
* open, which gives one column of the Z matrix. The inputs get 10 Mohm to
* ground for a DC path only. A differential drive pushes 1 A into one pin
* and out of the other. A common-mode drive puts 0.5 A into both pins, with
* the mean pin voltage as the port voltage, so the port current is 1 A in
* both views.
* HIGH RANGE, DIFFERENTIAL
XH1 vdd 0 vdd h1ip h1in h1op h1on lna_loaded
IH1P 0 h1ip dc 0 ac 1
IH1N 0 h1in dc 0 ac 1 180
XH2 vdd 0 vdd h2ip h2in h2op h2on lna_loaded
IH2P 0 h2op dc 0 ac 1
IH2N 0 h2on dc 0 ac 1 180

* LOW RANGE, DIFFERENTIAL
XL1 vdd 0 0 l1ip l1in l1op l1on lna_loaded
IL1P 0 l1ip dc 0 ac 1
IL1N 0 l1in dc 0 ac 1 180
XL2 vdd 0 0 l2ip l2in l2op l2on lna_loaded
IL2P 0 l2op dc 0 ac 1
IL2N 0 l2on dc 0 ac 1 180

* HIGH RANGE, COMMON MODE
XC1 vdd 0 vdd c1ip c1in c1op c1on lna_loaded
IC1P 0 c1ip dc 0 ac 0.5
IC1N 0 c1in dc 0 ac 0.5
XC2 vdd 0 vdd c2ip c2in c2op c2on lna_loaded
IC2P 0 c2op dc 0 ac 0.5
IC2N 0 c2on dc 0 ac 0.5

* LOW RANGE, COMMON MODE
XD1 vdd 0 0 d1ip d1in d1op d1on lna_loaded
ID1P 0 d1ip dc 0 ac 0.5
ID1N 0 d1in dc 0 ac 0.5
XD2 vdd 0 0 d2ip d2in d2op d2on lna_loaded
ID2P 0 d2op dc 0 ac 0.5
ID2N 0 d2on dc 0 ac 0.5

* DC PATHS
RH1P h1ip 0 10meg
RH1N h1in 0 10meg
RH2P h2ip 0 10meg
RH2N h2in 0 10meg
RL1P l1ip 0 10meg
RL1N l1in 0 10meg
RL2P l2ip 0 10meg
RL2N l2in 0 10meg
RC1P c1ip 0 10meg
RC1N c1in 0 10meg
RC2P c2ip 0 10meg
RC2N c2in 0 10meg
RD1P d1ip 0 10meg
RD1N d1in 0 10meg
RD2P d2ip 0 10meg
RD2N d2in 0 10meg

.save v(h1ip) v(h1in) v(h1op) v(h1on) v(h2ip) v(h2in) v(h2op) v(h2on)
.save v(l1ip) v(l1in) v(l1op) v(l1on) v(l2ip) v(l2in) v(l2op) v(l2on)
.save v(c1ip) v(c1in) v(c1op) v(c1on) v(c2ip) v(c2in) v(c2op) v(c2on)
.save v(d1ip) v(d1in) v(d1op) v(d1on) v(d2ip) v(d2in) v(d2op) v(d2on)

.control
set num_threads=1
ac dec 20 1e8 1e10
set wr_singlescale
set wr_vecnames

* DIFFERENTIAL Z
let z11_re = real(v(h1ip)-v(h1in))
let z11_im = imag(v(h1ip)-v(h1in))
let z21_re = real(v(h1op)-v(h1on))
let z21_im = imag(v(h1op)-v(h1on))
let z12_re = real(v(h2ip)-v(h2in))
let z12_im = imag(v(h2ip)-v(h2in))
let z22_re = real(v(h2op)-v(h2on))
let z22_im = imag(v(h2op)-v(h2on))
wrdata z_hi.dat z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im
let z11_re = real(v(l1ip)-v(l1in))
let z11_im = imag(v(l1ip)-v(l1in))
let z21_re = real(v(l1op)-v(l1on))
let z21_im = imag(v(l1op)-v(l1on))
let z12_re = real(v(l2ip)-v(l2in))
let z12_im = imag(v(l2ip)-v(l2in))
let z22_re = real(v(l2op)-v(l2on))
let z22_im = imag(v(l2op)-v(l2on))
wrdata z_lo.dat z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im

* COMMON-MODE Z
* Port voltage is the mean of the two pins, port current the sum.
let z11_re = real((v(c1ip)+v(c1in))/2)
let z11_im = imag((v(c1ip)+v(c1in))/2)
let z21_re = real((v(c1op)+v(c1on))/2)
let z21_im = imag((v(c1op)+v(c1on))/2)
let z12_re = real((v(c2ip)+v(c2in))/2)
let z12_im = imag((v(c2ip)+v(c2in))/2)
let z22_re = real((v(c2op)+v(c2on))/2)
let z22_im = imag((v(c2op)+v(c2on))/2)
wrdata z_cm_hi.dat z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im
let z11_re = real((v(d1ip)+v(d1in))/2)
let z11_im = imag((v(d1ip)+v(d1in))/2)
let z21_re = real((v(d1op)+v(d1on))/2)
let z21_im = imag((v(d1op)+v(d1on))/2)
let z12_re = real((v(d2ip)+v(d2in))/2)
let z12_im = imag((v(d2ip)+v(d2in))/2)
let z22_re = real((v(d2op)+v(d2on))/2)
let z22_im = imag((v(d2op)+v(d2on))/2)
wrdata z_cm_lo.dat z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im
.endc
.end
