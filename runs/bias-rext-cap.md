# bias block bench against REXT pad capacitance

Run by hand with `make bias CORNER_LIBS="..." TEMP=... BIAS_PARAMS="vdd=1.08 crext=..."`
on the first-cut bias cells, REXT 2.2 kohm. The ripple is the peak-to-peak
of bias_gm's loop current over the last 2 us, at a largest time step of
0.39 ns in that window.

| corner | REXT capacitance | core current (mA) | supply settling after ramp (us) | core settling (us) | ripple (%) |
|---|---|---|---|---|---|
| ss_cold (mos_ss, res_wcs, cap_wcs, -40 C, 1.08 V) | 1 pF | 2.908 | 0 | 0.40 | 0 |
| ss_cold | 5 pF | 2.908 | 0 | 0.38 | 0 |
| ss_cold | 20 pF | 2.908 | 0 | 0.32 | 0 |
| ff_hot_lowv (mos_ff, res_bcs, cap_bcs, 85 C, 1.08 V) | 1 pF | 4.091 | 0 | 0 | 0 |
| ff_hot_lowv | 5 pF | 4.091 | 0 | 0 | 0 |
| ff_hot_lowv | 20 pF | 4.091 | 0 | 0 | 0 |

With REXT shorted (`make bias BIAS_PARAMS="rext=1"`, 1 ohm, tt, 27 C,
1.2 V) the loop current ig is 126.7 uA against 48.3 uA at 2.2 kohm, 2.6
times nominal, and the core draws 9.29 mA a half against 3.59 mA.
