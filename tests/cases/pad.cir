matched 6.02 dB resistive T pad, noise figure at -40 C and 85 C
* Loss is exactly 4 in power (voltage ratio 2 into 50 ohm), so the noise
* figure at a physical temperature T is 1 + 3 T / 290.

* SOURCE
vin in 0 dc 0 ac 1
rsrc in a 50

* PAD
rseries1 a m {50/3}
rshunt m 0 {200/3}
rseries2 m out {50/3}

* LOAD
* The load is noiseless so that only the source and the pad reach the output.
rload out 0 50 noisy=0

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

option temp=-40
noise v(out) vin lin 6 2e9 3e9 1
setplot previous
let onoise_total = onoise_spectrum
let onoise_source = onoise_rsrc
wrdata pad_m40.dat onoise_total onoise_source

option temp=85
noise v(out) vin lin 6 2e9 3e9 1
setplot previous
let onoise_total = onoise_spectrum
let onoise_source = onoise_rsrc
wrdata pad_p85.dat onoise_total onoise_source
.endc
.end
