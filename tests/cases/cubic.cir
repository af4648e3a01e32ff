two tones of -40 dBm into a cubic with an intercept of -14 dBm
* The tone amplitudes are open-circuit values of a 50 ohm source. The
* Newton tolerances are tightened because the default reltol leaves errors
* of about 1e-5 V at each point, which moves the third-order products here
* by 0.05 dB.
.param gain=10
.param aiip3={sqrt(8*50*1e-3*10**(-14/10))}
.param cubic={4*gain/(3*aiip3*aiip3)}
.param amplitude={sqrt(8*50*1e-3*10**(-40/10))}
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* SOURCES
vlow x1 0 dc 0 sin(0 {amplitude} 2.44e9)
vhigh x x1 dc 0 sin(0 {amplitude} 2.45e9)

* CUBIC
bcubic out 0 v={gain*v(x) - cubic*v(x)*v(x)*v(x)}
rload out 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 130n 0 5p
linearize v(out)
let vout = v(out)
wrdata cubic_tran.dat vout
.endc
.end
